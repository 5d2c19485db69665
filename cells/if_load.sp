* IF load: poly load resistors and the PMOS current bleed
.subckt if_load TP TN CP CN VBP VDD VSS

* R_L carries 4 mA less the bleed, 2.6 mA, for a 0.47 V drop with the peaking coil
xrlp TP CP VSS rppd w=8u l=5.2u b=0                     $ 177 ohm, wide for matching
xrln TN CN VSS rppd w=8u l=5.2u b=0

* bleed, 1.4 mA a side (k near 0.35), 40 um at |VGS| 0.92 V so the drain adds only 25 fF;
* the fifth unit lowers V_L by 47 mV at the same R_L, for quad headroom with mirror errors
xbp1 CP VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbp2 CP VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbp3 CP VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbp4 CP VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbp5 CP VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbn1 CN VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbn2 CN VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbn3 CN VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbn4 CN VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbn5 CN VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends if_load
