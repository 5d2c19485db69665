* IF load: poly load resistors and the PMOS current bleed
.subckt if_load TP TN CP CN VBP VDD VSS

* R_L carries 4 mA less the bleed, 1.9 mA, for a 0.48 V drop with the peaking coil
xrlp TP CP VSS rppd w=8u l=7.23u b=0                    $ 243 ohm, wide for matching
xrln TN CN VSS rppd w=8u l=7.23u b=0

* bleed, 2.1 mA a side (k near 0.5), four 28 um units at the VBP density, in one common-centroid
* row; four 7 um fingers a unit keep the row as wide as the quad, so each unit sits over a collector
* The units run at VDSAT 0.32 V against V_L 0.48 V at tt (0.36 V against 0.43 V at ss_hot), so
* they stay saturated where a bleed at the VDSAT of the old 0.44 V fell into triode and loaded R_L.
xbp1 CP VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xbp2 CP VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xbp3 CP VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xbp4 CP VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xbn1 CN VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xbn2 CN VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xbn3 CN VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xbn4 CN VBP VDD VDD sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
.ends if_load
