* STIMULUS
* Shared by tran and its self-referenced variant for mismatch studies (wake_self).
Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
* electrodes: 0.3 V DC, 100 kOhm each; the tone starts at 2 ms
Vcmi ecm 0 0.3
Vsp sp ecm dc 0 sin(0 2.5m 100 2m 0 0)
Vsn sn ecm dc 0 sin(0 -2.5m 100 2m 0 0)
Rsp sp inp 100k
Rsn sn inn 100k
* clock, enable and sequencer reset: rail to rail, 10 ns edges, through 1 kOhm
xclk clkd 0 bench_clock vhigh={vdd}
xen end 0 bench_step t0=100u v1={vdd}
xrst rstd 0 bench_step t0=20u v1={vdd}
Rclk clkd clk 1k
Ren end en 1k
Rrst rstd rst_n 1k
CLp outp 0 2p
CLn outn 0 2p
