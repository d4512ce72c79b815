* drawn core: virtual ground, current memory, output mirror and latch
.subckt core x vref ibias iref vrr smp smp_n rd rrst strobe q iout vdd vss
Xvg x vref ibias m loop loop vdd vss vg
Xmem m smp smp_n ibias vdd vss cmem
Xout m rd iref r iout ibias vdd vss outmirror
Xlatch r vrr rrst strobe q vdd vss latch
.ends core
