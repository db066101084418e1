* DC staircase of the transfer bench, typed out by benches/gen_transfer.py
* Half the differential level, held from tfirst + (n - 0.5) us and sampled
* at tfirst + n us. Conversion 0 samples mid-scale while the macro wakes.
vhalf half 0 pwl(0 0
+ {tfirst + 0.5e-6} 0 {tfirst + 0.5e-6 + 1e-9} 0.0007031
+ {tfirst + 1.5e-6} 0.0007031 {tfirst + 1.5e-6 + 1e-9} -0.0007031
+ {tfirst + 2.5e-6} -0.0007031 {tfirst + 2.5e-6 + 1e-9} -0.1492969
+ {tfirst + 3.5e-6} -0.1492969 {tfirst + 3.5e-6 + 1e-9} 0.1492969
+ {tfirst + 4.5e-6} 0.1492969 {tfirst + 4.5e-6 + 1e-9} -0.1507031
+ {tfirst + 5.5e-6} -0.1507031 {tfirst + 5.5e-6 + 1e-9} 0.1507031
+ {tfirst + 6.5e-6} 0.1507031 {tfirst + 6.5e-6 + 1e-9} -0.2988281
+ {tfirst + 7.5e-6} -0.2988281 {tfirst + 7.5e-6 + 1e-9} 0.2988281
+ {tfirst + 8.5e-6} 0.2988281 {tfirst + 8.5e-6 + 1e-9} -0.2964844
+ {tfirst + 9.5e-6} -0.2964844 {tfirst + 9.5e-6 + 1e-9} 0.2964844
+ {tfirst + 10.5e-6} 0.2964844 {tfirst + 10.5e-6 + 1e-9} -0.2941406
+ {tfirst + 11.5e-6} -0.2941406 {tfirst + 11.5e-6 + 1e-9} 0.2941406
+ {tfirst + 12.5e-6} 0.2941406 {tfirst + 12.5e-6 + 1e-9} -0.3093750
+ {tfirst + 13.5e-6} -0.3093750 {tfirst + 13.5e-6 + 1e-9} 0.3093750
+ {tfirst + 14.5e-6} 0.3093750 {tfirst + 14.5e-6 + 1e-9} -0.0499922
+ {tfirst + 15.5e-6} -0.0499922 {tfirst + 15.5e-6 + 1e-9} 0.0503906
+ {tfirst + 16.5e-6} 0.0503906 {tfirst + 16.5e-6 + 1e-9} -0.2636719
+ {tfirst + 17.5e-6} -0.2636719 {tfirst + 17.5e-6 + 1e-9} 0.2636719
+ {tfirst + 18.5e-6} 0.2636719 {tfirst + 18.5e-6 + 1e-9} -0.2261719
+ {tfirst + 19.5e-6} -0.2261719 {tfirst + 19.5e-6 + 1e-9} 0.2261719
+ {tfirst + 20.5e-6} 0.2261719 {tfirst + 20.5e-6 + 1e-9} -0.2003906
+ {tfirst + 21.5e-6} -0.2003906 {tfirst + 21.5e-6 + 1e-9} 0.2003906
+ {tfirst + 22.5e-6} 0.2003906 {tfirst + 22.5e-6 + 1e-9} -0.1183594
+ {tfirst + 23.5e-6} -0.1183594 {tfirst + 23.5e-6 + 1e-9} 0.1183594
+ {tfirst + 24.5e-6} 0.1183594 {tfirst + 24.5e-6 + 1e-9} -0.0949219
+ {tfirst + 25.5e-6} -0.0949219 {tfirst + 25.5e-6 + 1e-9} 0.0949219
+ {tfirst + 26.5e-6} 0.0949219 {tfirst + 26.5e-6 + 1e-9} -0.0738281
+ {tfirst + 27.5e-6} -0.0738281 {tfirst + 27.5e-6 + 1e-9} 0.0738281
+ {tfirst + 28.5e-6} 0.0738281 {tfirst + 28.5e-6 + 1e-9} -0.0246094
+ {tfirst + 29.5e-6} -0.0246094 {tfirst + 29.5e-6 + 1e-9} 0.0246094
+ {tfirst + 30.5e-6} 0.0246094 {tfirst + 30.5e-6 + 1e-9} -0.0058594
+ {tfirst + 31.5e-6} -0.0058594 {tfirst + 31.5e-6 + 1e-9} 0.0058594
+ )
.param levels=32
