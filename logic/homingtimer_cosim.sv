`timescale 1ps / 1fs

// One input and one output vector for d_cosim, whose port list Verilator would reorder.
module homingtimer_cosim (
  input  logic [15:0] digital_in,
  output logic [12:0] digital_out
);

  homingtimer_logic logic_core (
    .por_n     (digital_in[15]),
    .rst_n     (digital_in[14]),
    .rclk      (digital_in[13]),
    .pclk      (digital_in[12]),
    .p         (digital_in[11]),
    .sample0   (digital_in[10]),
    .sample1   (digital_in[9]),
    .sample2   (digital_in[8]),
    .fine      (digital_in[7:0]),
    .code      (digital_out[12:5]),
    .valid     (digital_out[4]),
    .over      (digital_out[3]),
    .chop      (digital_out[2]),
    .range_end (digital_out[1]),
    .done      (digital_out[0])
  );

endmodule
