* r9_pulses: aegna_seq as kit transistors, one en low pulse in READY or mid-WAKE
* The pulse starts a quarter period after clock edge number edge (edges at 10 us + k*tclk,
* en rises at 0.1 ms between edges 2 and 3) and its 50% points lie width apart. edge = 31
* is in READY (ready rises on edge 30), edge = 12 in mid-WAKE (pd falls on edge 4, rst_a
* on edge 20). The run writes r9_wave.txt, which scripts/r9_pulses.py measures.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/edges.inc
.param tclk=30.517578125u
.param edge=31
.param width=10n

Vdd vdd 0 {vdd}

* SOURCES
* Rail-to-rail, 10 ns edges, through 1 kOhm as in seq_smoke. The clock runs to the end.
* With these edges a 10 ns pulse is a triangle that touches 0 V for an instant.
xclk clks 0 bench_clock vhigh={vdd} period={tclk} delay=10u count=0
Rclk clks clk 1k noisy=0
xenr enr 0 bench_step t0=0.1m v1={vdd}
xenf enf enr bench_step t0={10u+(edge+0.25)*tclk} v1={-vdd}
xenb ens enf bench_step t0={10u+(edge+0.25)*tclk+width} v1={vdd}
Ren ens en 1k noisy=0
xrst rsts 0 bench_step t0=20u v1={vdd}
Rrst rsts rst_n 1k noisy=0

Xseq clk en rst_n por dead pd pd_b rst_a rst_a_b ready vdd vss aegna_seq
Vss vss 0 0
* The power-on reset and the start-up detector are the analog's: both low here.
Rpor vss por 1k noisy=0
Rdead vss dead 1k noisy=0

* Each output drives analog switch gates: 20 fF each.
Cpd pd 0 20f
Cpdb pd_b 0 20f
Cra rst_a 0 20f
Crab rst_a_b 0 20f
Crdy ready 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(pd) v(rst_a) v(ready)
tran 0.1u 1.95m
wrdata r9_wave.txt v(en) v(pd) v(rst_a) v(ready)
.endc
.end
