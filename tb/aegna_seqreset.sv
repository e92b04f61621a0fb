// aegna_seqreset: power-on of aegna_seq from unknown flops, RTL or gates.

`timescale 1ns / 1ps

module aegna_seqreset;

  localparam int N_ALL = 28;             // edges from en rising to ready
  localparam realtime HALF = 15258.789;  // 32.768 kHz
  localparam realtime T_GATES = 100;     // unit-delay netlist settles after an input step
  localparam int N_CASES = 5;

  // One sequencer for each way the channel powers up, each from its own
  // unknown flops:
  //   0  en and rst_n low, clock running, rst_n released at 20 us and en at 100 us (tran)
  //   1  en low, rst_n high, clock held low, then high at 1 ms, running at 2 ms (pdown)
  //   2  en high, rst_n low, clock running, rst_n released at 200 us (startup)
  //   3  en and rst_n high, por from power-on to 100 us, dead to 300 us (poweron)
  //   4  en high, rst_n low to 200 us, por to 100 us, dead to 150 us (poweron, rst_hold)
  // Cases 0 to 2 keep por and dead low: the flops start unknown as if the power-on
  // reset had released while they were still undefined.
  logic clk[N_CASES], en[N_CASES], rst_n[N_CASES], por[N_CASES], dead[N_CASES];
  logic pd[N_CASES], pd_b[N_CASES], rst_a[N_CASES], rst_a_b[N_CASES], ready[N_CASES];
  bit   checking[N_CASES];
  bit   clk_on[N_CASES];
  int   n_edges[N_CASES];
  bit   done[N_CASES];
  string case_name[N_CASES] = '{"en and rst_n low", "en low, clock held", "en high, rst_n low",
                                "power-on reset, en and rst_n high", "power-on reset, rst_n low"};

  int failures = 0;

  for (genvar i = 0; i < N_CASES; i++) begin : channel
    aegna_seq seq (.clk(clk[i]), .en(en[i]), .rst_n(rst_n[i]), .por(por[i]), .dead(dead[i]),
                   .pd(pd[i]), .pd_b(pd_b[i]), .rst_a(rst_a[i]), .rst_a_b(rst_a_b[i]),
                   .ready(ready[i]));

    initial clk[i] = 1'b0;
    always #(HALF) if (clk_on[i]) clk[i] = ~clk[i];
    always @(posedge clk[i]) n_edges[i]++;

    // KNOWN OUTPUTS
    // Reported once for each output change or clock edge that shows one.
    task automatic look(input string when);
      if ((^{pd[i], pd_b[i], rst_a[i], rst_a_b[i], ready[i]}) === 1'bx) begin
        failures++;
        $display("FAIL at %0t: %s: X or Z on an output %s (pd pd_b rst_a rst_a_b ready %b)",
                 $realtime, case_name[i], when, {pd[i], pd_b[i], rst_a[i], rst_a_b[i], ready[i]});
      end
    endtask
    always @(pd[i] or pd_b[i] or rst_a[i] or rst_a_b[i] or ready[i] or checking[i])
      if (checking[i]) #0.001 look("after a change");
    always @(posedge clk[i]) if (checking[i]) #(T_GATES) look("after a clock edge");
  end

  task automatic fail(input int i, input string what);
    failures++;
    $display("FAIL at %0t: %s: %s (pd %b rst_a %b ready %b)", $realtime, case_name[i], what,
             pd[i], rst_a[i], ready[i]);
  endtask

  // The wake must end in READY, and en low must then give OFF, so that a
  // sequencer stuck in one state does not pass for a known one.
  task automatic wake(input int i);
    repeat (N_ALL + 2) @(posedge clk[i]);
    #(T_GATES);
    if (pd[i] !== 1'b0 || rst_a[i] !== 1'b0 || ready[i] !== 1'b1) fail(i, "not READY after the wake");
    @(negedge clk[i]);
    en[i] = 1'b0;
    #(T_GATES);
    if (pd[i] !== 1'b1 || rst_a[i] !== 1'b1 || ready[i] !== 1'b0) fail(i, "not OFF after en fell");
    repeat (3) @(posedge clk[i]);
    #(T_GATES);
    done[i] = 1;
  endtask

  // CASES
  initial for (int i = 0; i < 3; i++) begin
    por[i] = 1'b0;
    dead[i] = 1'b0;
  end

  initial begin
    #10;
    en[0] = 1'b0;
    rst_n[0] = 1'b0;
    clk_on[0] = 1;
    #(T_GATES) checking[0] = 1;
    #20000 rst_n[0] = 1'b1;
    #80000 en[0] = 1'b1;
    wake(0);
  end

  initial begin
    #10;
    en[1] = 1'b0;
    rst_n[1] = 1'b1;
    #(T_GATES) checking[1] = 1;
    #1.0e6 clk[1] = 1'b1;
    #1.0e6 clk_on[1] = 1;
    #100000 en[1] = 1'b1;
    wake(1);
  end

  // pd comes from the en synchroniser alone, which rst_n does not clear
  // (HOLD keeps the analog on), so with en high from power-on pd is known
  // only after the synchroniser's two edges: checked from the third.
  initial begin
    #10;
    en[2] = 1'b1;
    rst_n[2] = 1'b0;
    clk_on[2] = 1;
    repeat (3) @(posedge clk[2]);
    checking[2] = 1;
    #200000 rst_n[2] = 1'b1;
    wake(2);
  end

  // The power-on reset defines every output from the start, clock or none.
  initial begin
    por[3] = 1'b1;
    dead[3] = 1'b1;
    en[3] = 1'b1;
    rst_n[3] = 1'b1;
    #(T_GATES) checking[3] = 1;
    clk_on[3] = 1;
    #100000 por[3] = 1'b0;
    #200000 dead[3] = 1'b0;
    wake(3);
  end

  initial begin
    por[4] = 1'b1;
    dead[4] = 1'b1;
    en[4] = 1'b1;
    rst_n[4] = 1'b0;
    #(T_GATES) checking[4] = 1;
    clk_on[4] = 1;
    #100000 por[4] = 1'b0;
    #50000 dead[4] = 1'b0;
    #50000 rst_n[4] = 1'b1;
    wake(4);
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #10.0e6;
    foreach (done[i]) if (!done[i]) fail(i, "bench: case did not finish in 10 ms");
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "aegna_seqreset: %0d failures", failures);
    $finish;
  end

endmodule
