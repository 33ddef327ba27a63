# datasheet plots from the typical-corner runs of the product and step benches
#   gnuplot -e "product='DIR'; step='FILE'; out='doc'" doc/plots.gp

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
