// Clock and output invariants of the sequencer's testbenches; the includer declares the ports, HALF and fail().

bit  armed = 0;      // output checks on, from rst_n first low
bit  clk_on = 0;
int  n_edges = 0;
realtime t_edge = -1;

// CLOCK
// Toggles while clk_on; a stopped clock keeps its level.
initial clk = 1'b0;
always #(HALF) if (clk_on) clk = ~clk;
always @(posedge clk) begin
  n_edges++;
  t_edge = $realtime;
end

// SEQUENCER INVARIANTS
// Looked at once the outputs have settled in the time step: on every output change,
// and on every input change and clock edge (an output stuck at X from the start
// changes never). The XOR reduction is X for any X or Z bit ($isunknown of a
// concatenation reads 1 in this Icarus).
task automatic invariants();
  if ((^{pd, pd_b, rst_a, rst_a_b, ready}) === 1'bx)
    fail($sformatf("X or Z on an output: %b", {pd, pd_b, rst_a, rst_a_b, ready}));
  if (pd_b !== ~pd) fail("pd_b is not ~pd");
  if (rst_a_b !== ~rst_a) fail("rst_a_b is not ~rst_a");
  if (ready === 1'b1 && (pd !== 1'b0 || rst_a !== 1'b0))
    fail("ready high while pd or rst_a is high");
endtask
always @(pd or pd_b or rst_a or rst_a_b or ready) if (armed) #0.001 invariants();
always @(clk or en or rst_n or armed) if (armed) #0.001 invariants();
always @(posedge ready) if (armed && $realtime != t_edge) fail("ready rose without a clock edge");
always @(negedge pd)    if (armed && $realtime != t_edge) fail("pd fell without a clock edge");
