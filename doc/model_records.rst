Model records
=============

.. Written by model/records.tcl, which ``make model-records`` runs; generated, not edited.

Records too long for CI, run on the real-number model of the port matrix (model/atamul.sv), whose parameters the model bench derived at corner tt. The page was written by ``make model-records`` at commit 9e225ee. Every figure here is a model figure.

Linearity of the product
------------------------

I_X over ±FS in steps of FS/50 and k = I_G/I(ibo) over −2 to 2 in steps of 0.1, in both ranges, with z held at vcm: 8262 points within \|I_X\| + \|I_G\| ≤ 4·I(ibo). The error is I_Z − I_X·I_G/I(ibo) in % of the range's full scale; the last column compares it with the limit of the product row at tt and of the project's row product_wide, which judge the transistors on a coarser grid. The squarer law of the model is fitted to the squarer bench's points, whose inputs reach 3.67·I_B; nearer 4·I_B it is extrapolated.

===== ============= ===================== ======================== =========================
Range k             Worst error (% of FS) Worst point              Against                  
===== ============= ===================== ======================== =========================
high  \|k\| ≤ 1     1.59                  I_X = 112.0 uA, k = 1.0  within 2.0 (product_tt)  
high  1 < \|k\| ≤ 2 7.34                  I_X = 192.0 uA, k = -2.0 beyond 4.0 (product_wide)
low   \|k\| ≤ 1     1.74                  I_X = 24.0 uA, k = 1.0   within 2.0 (product_tt)  
low   1 < \|k\| ≤ 2 8.78                  I_X = 50.0 uA, k = -1.9  beyond 4.0 (product_wide)
===== ============= ===================== ======================== =========================

Spectrum of a four-quadrant product of two sines
------------------------------------------------

High range, I_X = 160 uA·sin(2π·0.9964 MHz·t) and I_G = 96.06 uA·sin(2π·0.3006 MHz·t), the second one I(ibo) in amplitude, so that the product's tones at fx − fg and fx + fg are ideally 80.000 uA each. z is held at vcm; 65536 samples 10 ns apart, 1 us after the start, every frequency on a whole bin of the 655.36 us record. The tones are 81.209 uA on average, 1.51 % from the ideal. The largest other components:

=============== =================== ============== =================
Frequency (MHz) Component           Amplitude (uA) dB against a tone
=============== =================== ============== =================
0.3006          fg (order 1)        1.1307         -37.1            
1.6922          2 fx − fg (order 3) 0.3599         -47.1            
2.2934          2 fx + fg (order 3) 0.3598         -47.1            
0.0000          DC (offset)         0.3086         -48.4            
0.0946          fx − 3 fg (order 4) 0.0654         -61.9            
1.8982          fx + 3 fg (order 4) 0.0654         -61.9            
=============== =================== ============== =================
