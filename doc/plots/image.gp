# doc/image.png: gain and image rejection of mixer_ir against RF, from make image-records.
# Run by make datasheet: gnuplot -e "records='build/image-records'" doc/plots/image.gp
if (!exists("records")) records = 'build/image-records'
commit = system("sed -n 's/.* at commit \\([0-9a-f]*\\).*/\\1/p;q' ".records."/image.dat")
corners = "tt ss_cold ff_hot ss_hot"
colours = "#1b6ac9 #2a9d3c #d9480f #7b2cbf"

set terminal pngcairo size 640,720 font "sans,9" noenhanced
set output 'doc/image.png'
set multiplot layout 2,1 title "mixer_ir, LO -6 dBm at 22 GHz, IF into 100 ohm; lines: model (records at ".commit.")"
set grid
set xrange [23.88:24.37]
set xlabel "RF of the wanted tone (GHz); its image lies at 44 GHz less it"

set ylabel "conversion gain (dB)"
set key below horizontal maxcols 3 width -3
plot for [i=1:4] records."/image.dat" using 1:(column(2*i)) with lines lc rgb word(colours,i) lw 2 \
        title word(corners,i), \
     for [i=1:4] records."/transistors.dat" using 2:($1 == i ? $3 : NaN) with points pt 7 ps 0.8 lc rgb word(colours,i) \
        title (i == 1 ? "points: transistors, extracted cores" : "")

set ylabel "image rejection (dB)"
set yrange [25:90]
plot for [i=1:4] records."/image.dat" using 1:(column(2*i+1)) with lines lc rgb word(colours,i) lw 2 \
        title word(corners,i), \
     for [i=1:4] records."/transistors.dat" using 2:($1 == i ? $4 : NaN) with points pt 7 ps 0.8 lc rgb word(colours,i) \
        title (i == 1 ? "points: transistors, extracted cores" : ""), \
     30 with lines lc rgb "black" dt 2 title "limit, 30 dB"
unset multiplot
