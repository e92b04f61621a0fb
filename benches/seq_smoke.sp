* seq_smoke: aegna_seq alone as kit transistors (sky130_fd_sc_hd cells)
* Prints
*   ready_ms  en rising at 0.1 ms to ready at 50% vdd
*   ready_edges, rst_edges  clock rising edges from en to ready and to
*             rst_a falling (the RTL gives 28 and 18): a miscount shows here
*   run_na    mean supply current in READY, 32.768 kHz clock, 16 periods
*   idle_na   mean supply current with en low and the clock held, the larger
*             of clk held low and clk held high, each after 0.2 ms settling
*             (from this transient, not from .op: no flop is defined there)
* Timeline: rst_n low to 20 us; clk from 10 us, 44 periods, then held low;
* en high 0.1-1.45 ms; clk forced high from 2.0 ms.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/edges.inc
.param tclk=30.517578125u

* Supply of the sequencer alone; the bench sources have their own.
Vdd vdd 0 {vdd}

* Rail-to-rail sources, 10 ns edges, through 1 kOhm.
* Clock: 44 pulses (to 1.35 ms), then held low; a step adds a held high at 2.0 ms.
xclkp clkp 0 bench_clock vhigh={vdd} period={tclk} delay=10u count=44
xclkh clks clkp bench_step t0=2.0m v1={vdd}
Rclk clks clk 1k noisy=0
xenr enr 0 bench_step t0=0.1m v1={vdd}
xenf ens enr bench_step t0=1.45m v1={-vdd}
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
save v(clk) v(en) v(ready) v(pd) v(rst_a) i(Vdd)
tran 0.1u 2.6m
* Half supply from the en source's high level, which is vdd.
let vh = 0.5*vecmax(v(en))
* A failed meas keeps the old value: preset each result out of range.
let t_rdy = -1
let t_rst = -1
let i_run = 1
let i_lo = 1
let i_hi = 1
meas tran t_rdy when v(ready)=$&vh rise=1
meas tran t_rst when v(rst_a)=$&vh fall=1
meas tran i_run avg i(Vdd) from=0.8m to=1.28828125m
meas tran i_lo avg i(Vdd) from=1.65m to=1.95m
meas tran i_hi avg i(Vdd) from=2.2m to=2.55m
* Clock rising edges at 10 us + k*tclk (the 50% point, 5 ns later, is
* ignored: each output follows its edge by under a microsecond).
let tclk = 30.517578125u
let k_en = floor((0.1m - 10u)/tclk)
if t_rdy > 0.1m
  let ready_ms = (t_rdy - 0.1m)*1e3
  let ready_edges = floor((t_rdy - 10u)/tclk) - k_en
  print ready_ms
  print ready_edges
end
if t_rst > 0.1m
  let rst_edges = floor((t_rst - 10u)/tclk) - k_en
  print rst_edges
end
if i_run < 0
  let run_na = -i_run*1e9
  print run_na
end
if i_lo < 0
  if i_hi < 0
    let idle_clk0_na = -i_lo*1e9
    let idle_clk1_na = -i_hi*1e9
    let idle_na = idle_clk0_na
    if idle_clk1_na > idle_clk0_na
      let idle_na = idle_clk1_na
    end
    print idle_clk0_na
    print idle_clk1_na
    print idle_na
  end
end
.endc
.end
