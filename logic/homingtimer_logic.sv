`timescale 1ps / 1fs

// Coarse counter, stop capture and readout of the homingtimer ring TDC.
// A 2 + 2 half-gray counter with a sticky overflow bit counts the falling edges of the prescaler
// bit, and each stop samples the prescaler bit and the counter twice (Xu, TDC for low-power dToF,
// sections 4.4.1 and 4.4.2). Once the last sample is in, a synchroniser hands over to the readout
// clock, where we decode the fine word, undo the chop, pick the clean samples and put out the code.
module homingtimer_logic #(
  parameter int ALIGN = 3
) (
  input  logic       por_n,
  input  logic       rst_n,
  input  logic       rclk,
  input  logic       pclk,
  input  logic       p,
  input  logic       sample0,
  input  logic       sample1,
  input  logic       sample2,
  input  logic [7:0] fine,
  output logic [7:0] code,
  output logic       valid,
  output logic       over,
  output logic       chop,
  output logic       range_end,
  output logic       done
);

  logic clear_n;

  assign clear_n = por_n & rst_n;

  // Chop state
  always_ff @(posedge rst_n or negedge por_n) begin
    if (!por_n) chop <= 1'b0;
    else        chop <= ~chop;
  end

  // Half-gray counter
  logic [1:0] low, high;
  logic       flag, overflow;
  logic       connect, carry;

  assign connect = (low == 2'b10);
  assign carry   = connect && (high == 2'b10);

  // The flag toggles half way through each low cycle, well away from a junction, so that at
  // every junction it holds the parity of the high count after that junction.
  always_ff @(negedge pclk or negedge clear_n) begin
    if (!clear_n) begin
      low       <= 2'b00;
      high      <= 2'b00;
      flag      <= 1'b0;
      overflow  <= 1'b0;
      range_end <= 1'b0;
    end else begin
      low       <= {low[0], ~low[1]};
      if (connect) high <= {high[0], ~high[1]};
      if (low == 2'b01) flag <= ~flag;
      if (carry) overflow <= 1'b1;
      if (overflow) range_end <= 1'b1;
    end
  end

  // Stop capture
  logic       p_first, p_second;
  logic [1:0] low_first, high_first, low_second, high_second;
  logic       flag_first, flag_second, overflow_first, overflow_second;
  logic       stopped, p_taken, counter_taken;

  always_ff @(posedge sample0 or negedge clear_n) begin
    if (!clear_n) begin
      p_first        <= 1'b0;
      low_first      <= 2'b00;
      high_first     <= 2'b00;
      flag_first     <= 1'b0;
      overflow_first <= 1'b0;
      stopped        <= 1'b0;
    end else begin
      p_first        <= p;
      low_first      <= low;
      high_first     <= high;
      flag_first     <= flag;
      overflow_first <= overflow;
      stopped        <= 1'b1;
    end
  end

  always_ff @(posedge sample1 or negedge clear_n) begin
    if (!clear_n) begin
      p_second <= 1'b0;
      p_taken  <= 1'b0;
    end else begin
      p_second <= p;
      p_taken  <= 1'b1;
    end
  end

  always_ff @(posedge sample2 or negedge clear_n) begin
    if (!clear_n) begin
      low_second      <= 2'b00;
      high_second     <= 2'b00;
      flag_second     <= 1'b0;
      overflow_second <= 1'b0;
      counter_taken   <= 1'b0;
    end else begin
      low_second      <= low;
      high_second     <= high;
      flag_second     <= flag;
      overflow_second <= overflow;
      counter_taken   <= 1'b1;
    end
  end

  // sample2 comes before sample1 when the counter clock is fast (T2 is about D + 125 ps), and
  // done stops the ring and clears p, so done waits for both.
  assign done = p_taken & counter_taken;

  // Fine decode
  // We take the rotation of 8'b00001111 nearest to the word in Hamming distance. One flipped bit
  // leaves the true position at distance 1, a neighbour at 1 or 3 and every other rotation at 3 or
  // more, so a single bubble moves f by one bin at most. A tie between neighbours goes to the
  // earlier rotation, 7 before 0 included, so that a bubble at either edge of p's zone (0 to 4)
  // picks a p sample that was taken clear of p's change.
  function automatic logic [2:0] leading_one(input logic [7:0] word);
    logic [7:0] pattern;
    int         distance, best;

    leading_one = 3'd3;
    best = 9;
    for (int k = 0; k < 8; k++) begin
      pattern = 8'b0;
      for (int j = 0; j < 4; j++) pattern[(k - j + 8) % 8] = 1'b1;
      distance = 0;
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (word[bit_index] != pattern[bit_index]) distance++;
      if (distance < best || (distance == best && leading_one == 3'((k + 1) % 8))) begin
        best = distance;
        leading_one = 3'(k);
      end
    end
  endfunction

  // Half-gray correction
  // A sample taken across a junction may hold the low part and the high part from either side.
  // Such a mixed read is mapped to the count before the junction, as in Xu, section 4.4.1, Table 5.
  function automatic logic [4:0] coarse_count(input logic [1:0] low_gray, input logic [1:0] high_gray,
                                              input logic connection_flag, input logic overflow_bit);
    logic [1:0] low_binary, high_binary;
    logic       overflow_fixed;

    low_binary  = {low_gray[1], low_gray[1] ^ low_gray[0]};
    high_binary = {high_gray[1], high_gray[1] ^ high_gray[0]};
    overflow_fixed = overflow_bit;

    if (low_gray == 2'b00 && high_binary[0] != connection_flag)
      low_binary = 2'd3;
    else if (low_gray == 2'b10 && high_binary[0] == connection_flag)
      high_binary = high_binary - 2'd1;

    // The count never reaches 15 again after the carry, so an overflow bit seen there is early.
    if ({high_binary, low_binary} == 4'd15) overflow_fixed = 1'b0;

    coarse_count = {overflow_fixed, high_binary, low_binary};
  endfunction

  // Sample choice and timestamp
  logic [2:0] position;
  logic       p_resolved;
  logic [3:0] stop_phase;
  logic [4:0] count_first, count_second, count_chosen;
  logic [9:0] timestamp;

  assign position     = leading_one(fine ^ {8{chop}});
  assign p_resolved   = (position <= 3'd4) ? p_second : p_first;
  assign stop_phase   = {p_resolved, position};
  assign count_first  = coarse_count(low_first, high_first, flag_first, overflow_first);
  assign count_second = coarse_count(low_second, high_second, flag_second, overflow_second);
  assign count_chosen = (stop_phase < 4'd12) ? count_second : count_first;
  assign timestamp    = {1'b0, count_chosen, p_resolved, position} - 10'(ALIGN);

  // Readout
  // done or range_end passes two registers into rclk, and we act one cycle later still. A stop
  // that raced range_end has then long finished its samples, and the capture registers it reads
  // are static.
  logic [2:0] finish;
  logic       loaded, readout_enable, readout_clock;

  always_ff @(posedge rclk or negedge clear_n) begin
    if (!clear_n) finish <= 3'b000;
    else          finish <= {finish[1:0], done | range_end};
  end

  // The output registers get rclk only from finish[2] until they have loaded, so they see no
  // edge during the conversion. The gate's enable must come from rclk registers alone, because
  // done is asynchronous and could cut a runt pulse out of the gated clock. The load condition
  // still tests finish[2] and loaded, so the registers never rely on the gate to hold.
  assign readout_enable = finish[2] & ~loaded;

  homingtimer_clock_gate readout_gate (
    .clock      (rclk),
    .enable     (readout_enable),
    .gated_clock(readout_clock)
  );

  always_ff @(posedge readout_clock or negedge clear_n) begin
    if (!clear_n) begin
      code   <= 8'd0;
      valid  <= 1'b0;
      over   <= 1'b0;
      loaded <= 1'b0;
    end else if (finish[2] && !loaded && (done || !stopped)) begin
      loaded <= 1'b1;
      if (!stopped || timestamp[9:8] == 2'b01) begin
        code  <= 8'd255;
        valid <= 1'b0;
        over  <= 1'b1;
      end else begin
        code  <= timestamp[9] ? 8'd0 : timestamp[7:0];
        valid <= 1'b1;
        over  <= 1'b0;
      end
    end
  end

endmodule
