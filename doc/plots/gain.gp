# doc/gain.png: output power, IM3 and gain against input power, from make model-records.
# Run by make datasheet: gnuplot -e "records='build/records'" doc/plots/gain.gp
if (!exists("records")) records = 'build/records'
commit = system("cat ".records."/done")
corners = "tt ss_cold ff_hot ss_hot"
colours = "#1b6ac9 #2a9d3c #d9480f #7b2cbf"

set terminal pngcairo size 640,600 font "sans,9" noenhanced
set output 'doc/gain.png'
set multiplot layout 2,1 title "24 GHz mixer, LO -6 dBm, IF 2 GHz into 100 ohm (records at ".commit.")"
set grid
set key right bottom
set xrange [-40:0]
set xlabel "RF input, available power (dBm); a tone in the two-tone"

set ylabel "output into 100 ohm (dBm)"
plot for [i=1:4] records."/".word(corners,i)."/single.dat" using 1:2 with lines lc rgb word(colours,i) lw 2 \
        title "Pout, model, ".word(corners,i), \
     for [i=1:4] records."/".word(corners,i)."/twotone.dat" using 1:3 with lines lc rgb word(colours,i) dt 2 \
        title "IM3 a product, model, ".word(corners,i)

set ylabel "conversion gain (dB)"
set key left bottom
set yrange [*:*]
plot for [i=1:4] records."/".word(corners,i)."/single.dat" using 1:3 with lines lc rgb word(colours,i) lw 2 \
        title "model, ".word(corners,i), \
     for [i=1:4] records."/".word(corners,i)."/compression.dat" using 1:2 with points pt 7 ps 0.6 lc rgb word(colours,i) \
        title "transistors (extracted core), ".word(corners,i)
unset multiplot
