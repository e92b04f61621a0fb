* STEP CONTROL
* The kit cells carry no wiring or junction capacitance, so a flop's internal charges lie
* under ngspice's default chgtol (1e-14 C) and the step control does not see the flop
* switch. One long step through a switching flop passed data through both of its latches
* and the sequencer miscounted: across the 10 ns clock edge at ff_hot, and 30 to 40 ns
* after it at sf 0.9 V 0 C, where the flops switch late. The edges below bound the step
* through each edge; chgtol 1e-15 C lets the step control follow the flops after it.
.option chgtol=1e-15

* CLOCK
* Each 10 ns edge is ten 1 ns pieces: every corner of a source is a breakpoint, so the
* solver takes at most 1 ns through an edge. The pieces are ten pulse sources in series,
* each a tenth of the swing and 1 ns later than the one before: a repeating PWL source
* lost some of its corners after the first periods. Rising edges at delay + k * period;
* count pulses, or endless at 0.
.subckt bench_clock out vss vhigh=1 period=30.517578125u delay=0 count=0
Vp0 out p1 pulse(0 {vhigh/10} {delay+0n} 1n 1n {period/2-1n} {period} {count})
Vp1 p1 p2 pulse(0 {vhigh/10} {delay+1n} 1n 1n {period/2-1n} {period} {count})
Vp2 p2 p3 pulse(0 {vhigh/10} {delay+2n} 1n 1n {period/2-1n} {period} {count})
Vp3 p3 p4 pulse(0 {vhigh/10} {delay+3n} 1n 1n {period/2-1n} {period} {count})
Vp4 p4 p5 pulse(0 {vhigh/10} {delay+4n} 1n 1n {period/2-1n} {period} {count})
Vp5 p5 p6 pulse(0 {vhigh/10} {delay+5n} 1n 1n {period/2-1n} {period} {count})
Vp6 p6 p7 pulse(0 {vhigh/10} {delay+6n} 1n 1n {period/2-1n} {period} {count})
Vp7 p7 p8 pulse(0 {vhigh/10} {delay+7n} 1n 1n {period/2-1n} {period} {count})
Vp8 p8 p9 pulse(0 {vhigh/10} {delay+8n} 1n 1n {period/2-1n} {period} {count})
Vp9 p9 vss pulse(0 {vhigh/10} {delay+9n} 1n 1n {period/2-1n} {period} {count})
.ends bench_clock

* STEP
* One 10 ns edge from v0 to v1 at t0, in the same 1 ns pieces; steps add in series.
.subckt bench_step out vss t0=0 v0=0 v1=1
Vstep out vss pwl(0 {v0} {t0} {v0} {t0+1n} {v0+0.1*(v1-v0)} {t0+2n} {v0+0.2*(v1-v0)}
+ {t0+3n} {v0+0.3*(v1-v0)} {t0+4n} {v0+0.4*(v1-v0)} {t0+5n} {v0+0.5*(v1-v0)}
+ {t0+6n} {v0+0.6*(v1-v0)} {t0+7n} {v0+0.7*(v1-v0)} {t0+8n} {v0+0.8*(v1-v0)}
+ {t0+9n} {v0+0.9*(v1-v0)} {t0+10n} {v1})
.ends bench_step
