* Stepped RF source of the compression benches, floating between rfs_p and rfs_n

* steps of 2 dB from -24 to 0 dBm available, the first 1.5 ns long and the rest 1 ns:
* 0.5 ns to settle, then one IF period that the post script reads
.param emf0={sqrt(800*1e-3*pwr(10, -24/10))}
.param emf1={sqrt(800*1e-3*pwr(10, -22/10))}
.param emf2={sqrt(800*1e-3*pwr(10, -20/10))}
.param emf3={sqrt(800*1e-3*pwr(10, -18/10))}
.param emf4={sqrt(800*1e-3*pwr(10, -16/10))}
.param emf5={sqrt(800*1e-3*pwr(10, -14/10))}
.param emf6={sqrt(800*1e-3*pwr(10, -12/10))}
.param emf7={sqrt(800*1e-3*pwr(10, -10/10))}
.param emf8={sqrt(800*1e-3*pwr(10, -8/10))}
.param emf9={sqrt(800*1e-3*pwr(10, -6/10))}
.param emf10={sqrt(800*1e-3*pwr(10, -4/10))}
.param emf11={sqrt(800*1e-3*pwr(10, -2/10))}
.param emf12={sqrt(800*1e-3*pwr(10, 0/10))}
.param dwell=1n ramp=20p

* stepped envelope and a floating RF source made from it
vamp amp 0 pwl(
+ 0 {emf0} {1*dwell + 0.5n} {emf0} {1*dwell + 0.5n + ramp} {emf1} {2*dwell + 0.5n} {emf1}
+ {2*dwell + 0.5n + ramp} {emf2} {3*dwell + 0.5n} {emf2} {3*dwell + 0.5n + ramp} {emf3} {4*dwell + 0.5n} {emf3}
+ {4*dwell + 0.5n + ramp} {emf4} {5*dwell + 0.5n} {emf4} {5*dwell + 0.5n + ramp} {emf5} {6*dwell + 0.5n} {emf5}
+ {6*dwell + 0.5n + ramp} {emf6} {7*dwell + 0.5n} {emf6} {7*dwell + 0.5n + ramp} {emf7} {8*dwell + 0.5n} {emf7}
+ {8*dwell + 0.5n + ramp} {emf8} {9*dwell + 0.5n} {emf8} {9*dwell + 0.5n + ramp} {emf9} {10*dwell + 0.5n} {emf9}
+ {10*dwell + 0.5n + ramp} {emf10} {11*dwell + 0.5n} {emf10} {11*dwell + 0.5n + ramp} {emf11} {12*dwell + 0.5n} {emf11}
+ {12*dwell + 0.5n + ramp} {emf12} {13*dwell + 0.5n} {emf12}
+ )
brf rfs_p rfs_n v = v(amp) * sin(2*pi*24e9*time)
