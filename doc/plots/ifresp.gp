# doc/ifresp.png: IF response with the quad held steered, model against transistors, from
# make model-records. Run by make datasheet: gnuplot -e "records='build/records'" doc/plots/ifresp.gp
if (!exists("records")) records = 'build/records'
commit = system("cat ".records."/done")
corners = "tt ss_cold ff_hot ss_hot"
colours = "#1b6ac9 #2a9d3c #d9480f #7b2cbf"

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output 'doc/ifresp.png'
set title "IF response, quad held steered, RF pins to IF into 100 ohm (records at ".commit.")"
set grid
set logscale x
set xrange [1e8:3e10]
set format x "%.0s%cHz"
set xlabel "frequency"
set ylabel "gain (dB)"
set key left bottom
plot for [i=1:4] records."/".word(corners,i)."/ifresp.dat" using 1:3 with lines lc rgb word(colours,i) lw 2 \
        title "transistors (extracted core), ".word(corners,i), \
     for [i=1:4] records."/".word(corners,i)."/ifresp.dat" using 1:2 with lines lc rgb word(colours,i) dt 2 \
        title "model, ".word(corners,i)
