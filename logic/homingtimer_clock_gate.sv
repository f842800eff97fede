`timescale 1ps / 1fs

// Integrated clock gate: a latch passes the enable while the clock is low, and its output is ANDed
// with the clock. Synthesis takes the kit's cell instead. The platform lists sg13g2_lgcp_1 as
// dont_use, which keeps the mapper from choosing it but leaves this instance alone.
module homingtimer_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .CLK (clock),
    .GATE(enable),
    .GCLK(gated_clock)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated_clock = clock & enable_latched;
`endif

endmodule
