SOLACE residue bench, input stepped as each first level shift starts
* Test case: the input changes as each first level shift starts, as the generator once wrote it.
* Only the input and samp sources are kept.
Vinp vin_p 0 pwl(0 {0.5*vdd+0.5*(-0.79)}
+ 1.09483e-06 {0.5*vdd+0.5*(-0.79)} 1.09503e-06 {0.5*vdd+0.5*(-0.21)}
+ 1.59483e-06 {0.5*vdd+0.5*(-0.21)} 1.59503e-06 {0.5*vdd+0.5*(-0.19)}
+ 2.09483e-06 {0.5*vdd+0.5*(-0.19)} 2.09503e-06 {0.5*vdd+0.5*(0)}
+ 2.59482e-06 {0.5*vdd+0.5*(0)} 2.59502e-06 {0.5*vdd+0.5*(0.19)}
+ 3.09482e-06 {0.5*vdd+0.5*(0.19)} 3.09502e-06 {0.5*vdd+0.5*(0.21)}
+ 3.59482e-06 {0.5*vdd+0.5*(0.21)} 3.59502e-06 {0.5*vdd+0.5*(0.79)}
+ )
Vsamp samp 0 pwl(0 {vdd*1}
+ 1.01150e-06 {vdd*1} 1.01170e-06 {vdd*0}
+ 1.34483e-06 {vdd*0} 1.34503e-06 {vdd*1}
+ 1.51149e-06 {vdd*1} 1.51169e-06 {vdd*0}
+ 1.84483e-06 {vdd*0} 1.84503e-06 {vdd*1}
+ 2.01149e-06 {vdd*1} 2.01169e-06 {vdd*0}
+ 2.34482e-06 {vdd*0} 2.34502e-06 {vdd*1}
+ 2.51149e-06 {vdd*1} 2.51169e-06 {vdd*0}
+ 2.84482e-06 {vdd*0} 2.84502e-06 {vdd*1}
+ 3.01149e-06 {vdd*1} 3.01169e-06 {vdd*0}
+ 3.34482e-06 {vdd*0} 3.34502e-06 {vdd*1}
+ 3.51149e-06 {vdd*1} 3.51169e-06 {vdd*0}
+ 3.84482e-06 {vdd*0} 3.84502e-06 {vdd*1}
+ 4.01148e-06 {vdd*1} 4.01168e-06 {vdd*0}
+ 4.34482e-06 {vdd*0} 4.34502e-06 {vdd*1}
+ )
