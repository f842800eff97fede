`timescale 1ps / 1fs

// Self-checking testbench of homingtimer_logic against a behavioural ring, prescaler and counter clock
module homingtimer_logic_tb;

  localparam real LSB          = 62.5;
  localparam real FIRST_STEP   = 70.0;
  localparam real STOP_LATENCY = 150.0;
  localparam real FINE_LATENCY = 80.0;
  localparam real APERTURE     = 65.0;
  localparam int  SHOWN        = 20;

  logic       por_n, rst_n, rclk = 1'b0;
  logic       pclk = 1'b0, p = 1'b0;
  logic       sample0 = 1'b0, sample1 = 1'b0, sample2 = 1'b0;
  logic [7:0] fine = 8'h00;
  logic [7:0] code;
  logic       valid, over, chop, range_end, done;

  // The behavioural ring has no STOP path, so its own alignment is the rest position f = 3
  homingtimer_logic #(.ALIGN(3)) dut (.*);

  always #2000 rclk = ~rclk;

  // Ring, prescaler and counter clock
  // Ring step k (from 1) comes FIRST_STEP + (k - 1) * LSB after enable and moves f from k + 2 to
  // k + 3 (mod 8), so a stop after k steps must read code k. p toggles prescaler_delay after each
  // ph0 rise (f going 7 to 0) and pclk follows p by counter_delay. p reads unknown for the
  // sampling aperture around each change, so a capture of p that is too close to it shows up.
  bit  ring_on;
  int  steps, ph0_rises;
  real prescaler_delay, counter_delay;

  task automatic run_ring();
    #(FIRST_STEP);
    while (ring_on) begin
      steps++;
      if ((steps + 4) % 8 == 0)
        p <= #(LSB + prescaler_delay - APERTURE / 2) 1'bx;
      if ((steps + 3) % 8 == 0) begin
        ph0_rises++;
        p    <= #(prescaler_delay + APERTURE / 2) ph0_rises[0];
        pclk <= #(prescaler_delay + counter_delay) ph0_rises[0];
      end
      #(LSB);
    end
  endtask

  // Edge gate: the ring stops on done or range_end, and the prescaler returns to p = 0
  always @(posedge done or posedge range_end) begin
    if (ring_on) begin
      #(STOP_LATENCY);
      ring_on = 1'b0;
      p    <= #(prescaler_delay) 1'b0;
      pclk <= #(prescaler_delay + counter_delay) 1'b0;
    end
  end

  // Stop and comparators
  bit chop_expected;
  bit stop_accepted;
  int expected_steps;

  // Capture clock trees: each sample register's clock insertion less its data path's delay,
  // applied as a shift of that sample's edge. A negative shift samples before the stop.
  real capture_skew[3] = '{0.0, 0.0, 0.0};

  task automatic stop_at(input real stop_time, input real first_delay, input real second_delay,
                         input int bubble);
    logic [7:0] word;
    int         position;
    real        lead;

    lead = capture_skew[0] < 0.0 ? capture_skew[0] : 0.0;
    #(stop_time + lead);
    if (!ring_on) return;
    if (lead < 0.0) begin
      sample0 = 1'b1;
      #(-lead);
      if (!ring_on) return;
    end
    stop_accepted  = 1'b1;
    expected_steps = steps;
    position = (steps + 3) % 8;
    word = 8'h00;
    for (int j = 0; j < 4; j++) word[(position - j + 8) % 8] = 1'b1;
    if (bubble >= 0) word[bubble] = ~word[bubble];
    if (lead == 0.0) sample0 <= #(capture_skew[0]) 1'b1;
    fine <= #(FINE_LATENCY) word ^ {8{chop_expected}};
    fork
      #(first_delay + capture_skew[1]) sample1 = 1'b1;
      #(second_delay + capture_skew[2]) sample2 = 1'b1;
    join
  endtask

  // Readout clock
  // The output registers must see one edge of their gated clock in a conversion, on the fourth
  // rclk rise after done or range_end. At that rise valid and over still hold their old values.
  int readout_edges, rises_to_load;

  always @(posedge dut.readout_clock) readout_edges++;

  always @(posedge rclk)
    if ((done === 1'b1 || range_end === 1'b1) && valid !== 1'b1 && over !== 1'b1) rises_to_load++;

  // One conversion and its check
  int failures, conversions;

  task automatic convert(input real stop_time, input bit has_stop, input int bubble,
                         input real d_p, input real d_c, input real t1, input real t2);
    logic [7:0] held_code;
    logic       held_valid, held_over;
    bit         wrong;

    rst_n = 1'b0;
    sample0 = 1'b0;
    sample1 = 1'b0;
    sample2 = 1'b0;
    p = 1'b0;
    pclk = 1'b0;
    prescaler_delay = d_p;
    counter_delay = d_c;
    steps = 0;
    ph0_rises = 0;
    stop_accepted = 1'b0;
    expected_steps = -1;
    #1000;
    readout_edges = 0;
    rises_to_load = 0;

    rst_n = 1'b1;
    chop_expected = ~chop_expected;
    #1000;

    ring_on = 1'b1;
    fork
      run_ring();
      if (has_stop) stop_at(stop_time, t1, t2, bubble);
    join_none

    for (int i = 0; i < 2000 && valid !== 1'b1 && over !== 1'b1; i++) #50;
    held_code  = code;
    held_valid = valid;
    held_over  = over;
    #8000;

    wrong = (code !== held_code) || (valid !== held_valid) || (over !== held_over) ||
            (chop !== chop_expected) || (readout_edges != 1) || (rises_to_load != 4);
    if (!stop_accepted || expected_steps >= 256)
      wrong |= (valid !== 1'b0) || (over !== 1'b1) || (!stop_accepted && code !== 8'd255);
    else if (bubble >= 0)
      wrong |= (valid !== 1'b1) || (over !== 1'b0) ||
               (code !== 8'(expected_steps) && code !== 8'(expected_steps + 1) &&
                code !== 8'(expected_steps - 1));
    else
      wrong |= (valid !== 1'b1) || (over !== 1'b0) || (code !== 8'(expected_steps));

    // The connection flag must hold the parity of the high part after the nearest junction
    if (stop_accepted)
      wrong |= (dut.flag_first !== flag_for(dut.high_first, dut.low_first)) ||
               (dut.flag_second !== flag_for(dut.high_second, dut.low_second));

    conversions++;
    if (wrong) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch: stop %0.1f ps (%0d steps, bubble %0d) d_p %0.0f d_c %0.0f T1 %0.0f T2 %0.1f chop %0d: code %0d valid %b over %b, %0d readout edges, load on rise %0d",
                 has_stop ? stop_time : -1.0, expected_steps, bubble, d_p, d_c, t1, t2,
                 chop_expected, code, valid, over, readout_edges, rises_to_load);
    end

    ring_on = 1'b0;
    #(2 * LSB);
  endtask

  // Sweep
  real prescaler_delays[3] = '{70.0, 150.0, 240.0};
  real counter_delays[3]   = '{0.0, 300.0, 445.0};
  real first_margins[2]    = '{70.0, 115.0};
  real second_margins[2]   = '{65.0, 185.0};
  real fractions[3]        = '{4.1, 31.7, 58.9};
  real named_stops[3]      = '{15900.0, 16000.0, 16300.0};

  function automatic logic [1:0] gray(input int value);
    return 2'(value ^ (value >> 1));
  endfunction

  function automatic logic flag_for(input logic [1:0] high_gray, input logic [1:0] low_gray);
    int count;

    count = 4 * (high_gray[1] * 2 + (high_gray[1] ^ high_gray[0])) +
            low_gray[1] * 2 + (low_gray[1] ^ low_gray[0]);
    return 1'(((count + 2) / 4) % 2);
  endfunction

  function automatic real stop_in_bin(input int bin, input real fraction);
    if (bin == 0) return fraction * FIRST_STEP / LSB;
    return FIRST_STEP + (bin - 1) * LSB + fraction;
  endfunction

  initial begin
    int combination, capture_cases;
    real second_delay;

    failures = 0;
    conversions = 0;
    chop_expected = 1'b0;

    // Power-on reset, applied after time 0 so that every asynchronous clear sees its edge
    #10;
    por_n = 1'b0;
    rst_n = 1'b0;
    #1000;
    por_n = 1'b1;

    combination = 0;
    foreach (prescaler_delays[a])
      foreach (counter_delays[b])
        foreach (first_margins[c])
          foreach (second_margins[d]) begin
            second_delay = prescaler_delays[a] + counter_delays[b] + second_margins[d];
            for (int bin = 0; bin < 263; bin++)
              convert(stop_in_bin(bin, fractions[(bin + combination) % 3]), 1'b1, -1,
                      prescaler_delays[a], counter_delays[b],
                      prescaler_delays[a] + first_margins[c], second_delay);
            foreach (named_stops[e])
              convert(named_stops[e], 1'b1, -1, prescaler_delays[a], counter_delays[b],
                      prescaler_delays[a] + first_margins[c], second_delay);
            convert(0.0, 1'b0, -1, prescaler_delays[a], counter_delays[b],
                    prescaler_delays[a] + first_margins[c], second_delay);
            combination++;
          end

    // Routed capture skews from the flow, each case at its corner's prescaler and counter delays
    if (!$value$plusargs("capture_cases=%d", capture_cases))
      $fatal(1, "no +capture_cases: the capture skews of the routed logic are not given");
    for (int c = 0; c < capture_cases; c++) begin
      real d_p, d_c, skew;
      if (!$value$plusargs($sformatf("capture%0d_dp=%%f", c), d_p) ||
          !$value$plusargs($sformatf("capture%0d_dc=%%f", c), d_c))
        $fatal(1, "capture case %0d lacks its delays", c);
      for (int k = 0; k < 3; k++) begin
        if (!$value$plusargs($sformatf("capture%0d_%0d=%%f", c, k), skew))
          $fatal(1, "capture case %0d lacks sample%0d's skew", c, k);
        capture_skew[k] = skew;
      end
      foreach (first_margins[m])
        foreach (second_margins[n])
          for (int bin = 0; bin < 263; bin++)
            convert(stop_in_bin(bin, fractions[(bin + c + m + n) % 3]), 1'b1, -1, d_p, d_c,
                    d_p + first_margins[m], d_p + d_c + second_margins[n]);
    end
    capture_skew = '{0.0, 0.0, 0.0};

    // Single bubbles in the fine word
    for (int bin = 0; bin < 256; bin++)
      for (int bubble = 0; bubble < 8; bubble += 3)
        convert(stop_in_bin(bin, fractions[bin % 3]), 1'b1, (bubble + bin) % 8, 150.0, 300.0,
                240.0, 575.0);

    // Half-gray reads across each junction, mixed ones included
    for (int count = 0; count < 18; count++) begin
      logic [1:0] low_gray, high_gray, low_next, high_next;
      logic       flag_value, overflow_value, overflow_next;
      logic [4:0] result;

      low_gray   = gray(count % 4);
      high_gray  = gray((count / 4) % 4);
      low_next   = gray((count + 1) % 4);
      high_next  = gray(((count + 1) / 4) % 4);
      flag_value = ((count + 2) / 4) % 2;
      overflow_value = count >= 16;
      overflow_next  = count + 1 >= 16;
      result = dut.coarse_count(low_gray, high_gray, flag_value, overflow_value);
      if (result !== 5'(count)) begin
        failures++;
        $display("half-gray: count %0d read as %0d", count, result);
      end
      if (count % 4 == 3) begin
        result = dut.coarse_count(low_next, high_gray, flag_value, overflow_value);
        if (result !== 5'(count)) begin
          failures++;
          $display("half-gray: count %0d with the low part ahead read as %0d", count, result);
        end
        result = dut.coarse_count(low_gray, high_next, flag_value, overflow_next);
        if (result !== 5'(count)) begin
          failures++;
          $display("half-gray: count %0d with the high part ahead read as %0d", count, result);
        end
      end
    end

    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
