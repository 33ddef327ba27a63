atamul model ports: r_x, r_g, the x-to-z pole and the y-to-x voltage bandwidth in both ranges
* unity gain at i_x = 0, the fixture's source and load networks. each quantity has its own ac
* analysis, each with its own operating point
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=1 vy=0 ixac=0

* test current into g, beside the dac
igtest vcm gs dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach rng 1 0
  if $rng = 1
    set range = high
  else
    set range = low
  end
  alterparam rng = $rng
  reset

  * r_x at 100 khz, and the current gain from x to z, whose -3 dB point is the model's pole
  alter iix acmag = 1
  ac dec 40 100k 10g
  let r_x_{$range}_ohm = real(v(x)[0]/i(vsx)[0])
  let gain = db(i(vsz)/i(vsx))
  let drop = gain - gain[0]
  meas ac bw when drop=-3 fall=1
  let pole_{$range}_mhz = bw/1e6
  let xz_gain_{$range} = mag(i(vsz)[0]/i(vsx)[0])
  print r_x_{$range}_ohm pole_{$range}_mhz xz_gain_{$range}
  * the responses, for the datasheet's plots
  let xz_db = gain
  set name = "xz_{$range}.dat"
  wrdata $name xz_db
  alter iix acmag = 0

  * r_g at 100 khz
  alter igtest acmag = 1
  ac lin 1 100k 100k
  let r_g_{$range}_ohm = real(v(g)/i(vsg))
  print r_g_{$range}_ohm
  alter igtest acmag = 0

  * y to x voltage gain through the 1 kohm source, x loaded by the previous tile's network
  alter vysrc acmag = 1
  ac dec 40 100k 10g
  let vgain = db(v(x)/v(y))
  let vdrop = vgain - vgain[0]
  meas ac ybw when vdrop=-3 fall=1
  let y_bw_{$range}_mhz = ybw/1e6
  print y_bw_{$range}_mhz
  let yx_db = vgain
  set name = "yx_{$range}.dat"
  wrdata $name yx_db
  alter vysrc acmag = 0
end
.endc
.end
