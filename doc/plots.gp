# datasheet plots from the typical-corner runs of the product, step and thd benches and of the model
# bench (its port bench and its comparison of the model with the cell)
#   gnuplot -e "product='DIR'; step='FILE'; harmonics='FILE'; ports='DIR'; out='doc'" doc/plots.gp

set terminal pngcairo size 640,420 font ",10"
set grid
set key outside right

# transfer, high range
set output out."/product_transfer.png"
set title "I_Z against I_X, high range, tt (extracted core)"
set xlabel "I_X (uA)"
set ylabel "I_Z (uA)"
plot for [k in "-2 -1 -0.5 0.5 1 2"] product."/product_high_".k.".dat" \
    using ($2*1e6):($4*1e6) with linespoints pointtype 7 pointsize 0.5 title "k = ".k

# error in both ranges, inside the input range only
set output out."/product_error.png"
set title "I_Z - I_X·I_G/I_B in % of full scale, tt (extracted core)"
set ylabel "error (% of full scale)"
set xrange [-100:100]
set xlabel "I_X (% of full scale)"
inside(ix, ig, ib, e) = (abs(ix) + abs(ig) <= 4.0*ib*(1 + 1e-9)) ? e : NaN
plot for [k in "-2 -1 -0.5 0.5 1 2"] product."/product_high_".k.".dat" \
        using ($2/200e-6*100):(inside($2, $3, $5, ($4 - $2*$3/$5)/200e-6*100)) \
        with linespoints pointtype 7 pointsize 0.5 title "high, k = ".k, \
     for [k in "-2 -1 -0.5 0.5 1 2"] product."/product_low_".k.".dat" \
        using ($2/50e-6*100):(inside($2, $3, $5, ($4 - $2*$3/$5)/50e-6*100)) \
        with linespoints pointtype 6 pointsize 0.5 dashtype 2 title "low, k = ".k

# step response
set output out."/step_response.png"
set title "I_Z for a 20 uA step of I_X, k = 1, high range, tt (extracted core)"
set xlabel "time (ns)"
set ylabel "I_Z (uA)"
unset key
plot [980:1060] step using ($1*1e9):($2*1e6) with lines linewidth 1.5

# harmonics of the thd bench's I_Z, written by doc/thd_harmonics.tcl
set output out."/thd_harmonics.png"
set title "Harmonics of I_Z, I_X 160 uA at 1 MHz, k = 1, high range, tt (extracted core)"
set xlabel "frequency (MHz)"
set ylabel "level against the fundamental (dB)"
set xrange [0.5:9.5]
set yrange [-90:5]
set xtics 1
set style fill solid 0.6
unset key
plot harmonics using 2:4:($2 - 0.2):($2 + 0.2):(-90):4 with boxxyerror, \
     '' using 2:4:(sprintf("%.1f", $4)) with labels offset 0,0.8 font ",8"
set xtics autofreq
unset yrange

# ac responses of the port bench, both ranges
set output out."/ac_responses.png"
set title "X-to-Z current gain and Y-to-X voltage gain, k = 1, I_X = 0, tt (extracted core)"
set logscale x
set xrange [1e5:1e10]
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set yrange [-30:5]
set key outside right
plot ports."/xz_high.dat" using 1:2 with lines linewidth 1.5 title "X to Z, high", \
     ports."/xz_low.dat" using 1:2 with lines linewidth 1.5 title "X to Z, low", \
     ports."/yx_high.dat" using 1:2 with lines dashtype 2 linewidth 1.5 title "Y to X, high", \
     ports."/yx_low.dat" using 1:2 with lines dashtype 2 linewidth 1.5 title "Y to X, low"
unset logscale x
unset yrange
set format x "%g"

# the model against the transistors over the product grid, from the model bench's compare.txt
set output out."/model_error.png"
set title "I_Z of the model less I_Z of the cell, % of full scale, tt (extracted core)"
set xrange [-100:100]
set xlabel "I_X (% of full scale)"
set ylabel "model - cell (% of full scale)"
set key outside right
fs(r) = (r > 0.5) ? 200e-6 : 50e-6
judged(r, v, j) = (j > 0.5) ? v : NaN
plot ports."/../compare.txt" using ($1 > 0.5 ? $2/fs($1)*100 : NaN):(judged($1, ($6 - $5)/fs($1)*100, $7)) with points pointtype 7 pointsize 0.6 title "high range", \
     ports."/../compare.txt" using ($1 < 0.5 ? $2/fs($1)*100 : NaN):(judged($1, ($6 - $5)/fs($1)*100, $7)) with points pointtype 6 pointsize 0.6 title "low range"
