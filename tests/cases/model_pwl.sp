* model_pwl.sp -- clock and input sources for the stimulus reader
vclk    clks 0 pwl(0 0 5n 0 5.3n {vddd} 30n {vddd}
+ 30.3n 0 55n 0 55.3n {vddd} 80n {vddd} 80.3n 0)
* a comment between sources
vinp    inps 0 pwl(0 0.85 20n 0.85 21n 0.975)
vinn    inns 0 PWL(0 0.85 20n 0.85 21n 0.725)
vbad    bad 0 pwl(0 0 5n)
vback   back 0 pwl(0 0 5n 1 4n 0)
