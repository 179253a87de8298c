SOLACE residue bench, level-shift step declared at another time
* Test case: the step of the zero point is declared 10 ns after it happens.
* Only the input and samp sources are kept.
* input step in a level shift at 2.77149e-06
Vinp vin_p 0 pwl(0 {0.5*vdd+0.5*(-0.79)}
+ 1.39983e-06 {0.5*vdd+0.5*(-0.79)} 1.40003e-06 {0.5*vdd+0.5*(-0.21)}
+ 1.89983e-06 {0.5*vdd+0.5*(-0.21)} 1.90003e-06 {0.5*vdd+0.5*(-0.19)}
+ 2.39982e-06 {0.5*vdd+0.5*(-0.19)} 2.40002e-06 {0.5*vdd+0.5*(0)}
+ 2.76149e-06 {0.5*vdd+0.5*(0)} 2.76169e-06 {0.5*vdd+0.5*(0.4)}
+ 3.06649e-06 {0.5*vdd+0.5*(0.4)} 3.06669e-06 {0.5*vdd+0.5*(0.19)}
+ 3.56649e-06 {0.5*vdd+0.5*(0.19)} 3.56669e-06 {0.5*vdd+0.5*(0.21)}
+ 4.06648e-06 {0.5*vdd+0.5*(0.21)} 4.06668e-06 {0.5*vdd+0.5*(0.79)}
+ )
Vsamp samp 0 pwl(0 {vdd*1}
+ 1.01150e-06 {vdd*1} 1.01170e-06 {vdd*0}
+ 1.34483e-06 {vdd*0} 1.34503e-06 {vdd*1}
+ 1.51149e-06 {vdd*1} 1.51169e-06 {vdd*0}
+ 1.84483e-06 {vdd*0} 1.84503e-06 {vdd*1}
+ 2.01149e-06 {vdd*1} 2.01169e-06 {vdd*0}
+ 2.34482e-06 {vdd*0} 2.34502e-06 {vdd*1}
+ 2.51149e-06 {vdd*1} 2.51169e-06 {vdd*0}
+ 3.01149e-06 {vdd*0} 3.01169e-06 {vdd*1}
+ 3.17815e-06 {vdd*1} 3.17835e-06 {vdd*0}
+ 3.51149e-06 {vdd*0} 3.51169e-06 {vdd*1}
+ 3.67815e-06 {vdd*1} 3.67835e-06 {vdd*0}
+ 4.01148e-06 {vdd*0} 4.01168e-06 {vdd*1}
+ 4.17815e-06 {vdd*1} 4.17835e-06 {vdd*0}
+ 4.51148e-06 {vdd*0} 4.51168e-06 {vdd*1}
+ )
