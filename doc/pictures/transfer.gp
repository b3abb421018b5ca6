# Transfer curves of the extracted multiplier, one panel a corner
# run by transfer.tcl, which sets corners (e.g. 'tt sf_cold') and data (the folder of its .dat files)

set terminal pngcairo size 1100, 420 font "Sans,10" linewidth 1.5 noenhanced
set grid
set ylabel "Iout (uA)"

count = words(corners)
file(sweep, corner) = sprintf('%s/transfer_%s_%s.dat', data, sweep, corner)

# panels side by side, the key once at the right
pitch = 0.80 / count
panel(i) = sprintf('set lmargin at screen %f; set rmargin at screen %f; %s', \
    0.06 + (i - 1) * pitch, 0.06 + i * pitch - 0.06, \
    (i == count) ? 'set key at screen 0.99, 0.88 right top spacing 1.1' : 'unset key')

# one current range for every panel of a picture
low = 0
high = 0
do for [i = 1:count] {
    stats file('vw', word(corners, i)) using 2 nooutput
    low = (STATS_min < low) ? STATS_min : low
    high = (STATS_max > high) ? STATS_max : high
    stats file('vin', word(corners, i)) using 2 nooutput
    low = (STATS_min < low) ? STATS_min : low
    high = (STATS_max > high) ? STATS_max : high
}
margin = 0.05 * (high - low)
set yrange [low - margin : high + margin]

# Iout against Vw
set output data.'/transfer_vw.png'
set multiplot
set xlabel "Vw (V)"
set xrange [0:3.3]
do for [i = 1:count] {
    eval panel(i)
    set title sprintf("%s corner", word(corners, i))
    plot for [curve = 0:4] file('vw', word(corners, i)) index curve using 1:2 with lines title columnheader(1)
}
unset multiplot

# Iout against Vin
set output data.'/transfer_vin.png'
set multiplot
set xlabel "Vin (V)"
set xrange [1.55:1.75]
set xtics 0.05
do for [i = 1:count] {
    eval panel(i)
    set title sprintf("%s corner", word(corners, i))
    plot for [curve = 0:4] file('vin', word(corners, i)) index curve using 1:2 with lines title columnheader(1)
}
unset multiplot
