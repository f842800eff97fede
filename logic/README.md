# homingtimer logic

`homingtimer_logic.sv` holds the coarse counter, the stop capture and the readout of the TDC, and `homingtimer_clock_gate.sv` the readout's clock gate. `homingtimer_cosim.sv` wraps it for ngspice's d_cosim, and `make -C logic` builds that model with Verilator into `build/logic/homingtimer_cosim.so`.

## Operation

The prescaler bit p toggles on each ph0 rise, and the counter N advances on each falling edge of pclk (p delayed by the counter flop's clock-to-output time), so 2N + p counts the ph0 rises since the ring was enabled. N is a half-gray counter with a 2-bit Gray low part and a 2-bit Gray high part that the low part advances when it wraps (Xu, TDC for low-power dToF, section 4.4.1). A sticky overflow bit is set by the carry out of N = 15, and range_end follows one count later. Every count is cleared while RST_N or POR_N is low.

A stop captures p, N with its flag and the overflow bit on sample0, p again on sample1 and N with the overflow bit again on sample2. done rises once both later samples are in. done or range_end then passes a two-register synchroniser into RCLK, and one RCLK cycle later the correction loads CODE, VALID and OVER, which hold until RST_N falls. These output registers take RCLK through the kit's clock gate (sg13g2_lgcp_1). The synchroniser opens it and the load closes it again, so they are not clocked during the conversion and normally see a single RCLK rise.

The correction works as follows:

1. The fine word is XORed with chop, and f is the rotation of `00001111` nearest to it in Hamming distance. A clean word gives its leading one exactly. One flipped bit leaves the true rotation at distance 1 and every rotation more than one bin away at 3 or more, so a single bubble moves f by one bin at most.
2. p is taken from sample1 for f = 0 to 4 and from sample0 for f = 5 to 7 (Xu, section 4.4.2). The five-bin zone covers a prescaler delay d_p of 65 to 247 ps, because sample1 follows sample0 by d_p plus a starved delay X of 65 to 122 ps (about 1.5 bins) from the edge gate.
3. The stop position in N's period is x = 8p + f. N and the overflow bit come from sample2 when x < 12 and from sample0 otherwise.
4. Each N sample is corrected with its flag. The flag toggles half way through each low cycle, so at every junction it holds the parity of the high part after the junction. A read that mixes the two sides of a junction is mapped to the count before it, as in Xu, Table 5.
5. The timestamp is 256 ovf + 16 N + 8 p + f - ALIGN (ALIGN = 3, a parameter). Below 256 it is put out with VALID. At 256 or more, or when range_end came without any stop, OVER is set and CODE reads 255. A timestamp below 0, which only a bubble at the start can give, reads 0.

For example, a stop 3.03 ns after enable with the first ring step 62.5 ps after enable finds f = 3, p = 0 and N = 3 and reads 48 + 3 - 3 = 48.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| por_n | input | power-on reset, asynchronous, active low; clears everything and chop |
| rst_n | input | low between conversions; clears the conversion state, and each rising edge arms a conversion and toggles chop |
| rclk | input | 250 MHz readout clock |
| pclk | input | counter clock, p after the counter flop's clock-to-output delay; N advances on its falling edge |
| p | input | prescaler bit for capture |
| sample0, sample1, sample2 | input | capture strobes, rising edge |
| fine[7:0] | input | raw comparator outputs, inverted when chop = 1 |
| code[7:0] | output | binary timestamp, 62.5 ps LSB |
| valid | output | code holds a conversion |
| over | output | the stop came after the range, or never |
| chop | output | comparator input swap for this conversion |
| range_end | output | one count after the overflow carry; stops the ring |
| done | output | sample1 and sample2 are both captured; stops the ring |

## d_cosim vectors

vlnggen reorders the ports of the top module, so `homingtimer_cosim` has one input vector and one output vector. d_cosim maps the first node of each bracket to the highest bit, so the nodes are listed in the order of the tables.

| Input node | Bit | Signal |
|---|---|---|
| 1 | digital_in[15] | por_n |
| 2 | digital_in[14] | rst_n |
| 3 | digital_in[13] | rclk |
| 4 | digital_in[12] | pclk |
| 5 | digital_in[11] | p |
| 6 | digital_in[10] | sample0 |
| 7 | digital_in[9] | sample1 |
| 8 | digital_in[8] | sample2 |
| 9 to 16 | digital_in[7:0] | fine[7] down to fine[0] |

| Output node | Bit | Signal |
|---|---|---|
| 1 to 8 | digital_out[12:5] | code[7] down to code[0] |
| 9 | digital_out[4] | valid |
| 10 | digital_out[3] | over |
| 11 | digital_out[2] | chop |
| 12 | digital_out[1] | range_end |
| 13 | digital_out[0] | done |

The model line, with its output delay at 10 ps instead of the 1 ns default:

    .model homingtimer_logic d_cosim(simulation = "$ROOT/build/logic/homingtimer_cosim.so" delay = 10p)

Every adc_bridge and dac_bridge needs its delays and edges set in the same way (10 to 30 ps). The counter flop's clock-to-output delay goes on the adc_bridge of pclk. `benches/logic_smoke.sp` shows one conversion through the bridges and prints `code = 48`.

## Benches

`python3 benches/logic.py` compiles and runs two Icarus benches and prints their counts.

| Bench | Checks | Figure |
|---|---|---|
| `tb/homingtimer_logic_tb.sv` | 18,796 conversions against a behavioural ring, prescaler and counter clock: every bin up to 262 and stops at 15.9, 16.0 and 16.3 ns and none, for d_p of 70, 150 and 240 ps, d_c of 0, 300 and 445 ps, T1 of d_p + 70 and d_p + 115 ps and T2 of D + 65 and D + 185 ps, in both chop states; every bin again with the routed capture skews of logic/flow/capture_tree.csv at both ends of their range, at the flow's slow and fast corners; 768 conversions with one flipped fine bit, which may move the code by one; the connection flag at each capture; half-gray reads across every junction | `failures`, `conversions` |
| `tb/homingtimer_reset_tb.sv` | every output bit after POR_N and RST_N, with the fine word unknown | `reset_unknowns` |

The bench makes p unknown for 65 ps around each change (the sampling aperture), so a capture of p too close to its edge shows up as a failure.

## Flow

`make flow` (benches/flow.py) runs the stock OpenROAD flow for ihp-sg13g2 on `homingtimer_logic`
with the constraints and scripts in `flow/`, at the slow and fast Liberty corners with a 5% derate,
in build/flow on two threads (about four minutes). It prints the routing violations, the worst
setup and hold slack, each capture register's clock insertion less its data's arrival, the
counter's clock-to-output delay and a vectorless logic power at typical, and writes the capture
skews to `flow/capture_tree.csv`, which the RTL sweep and the tdc bench read. In the sign-off the
same script runs as the `flow` bench, writes nothing and fails when the routed skews differ from
the committed file by more than 1 ps. The tdc bench takes the logic's power from its own
conversion (homingtimer/logic_power.py), not from the flow.

| Clock | Port | Period | Tree |
|---|---|---|---|
| pclk (falling edge) | pclk | 1 ns | one sg13g2_buf_4 beside the port and one inverter |
| sample0, sample1, sample2 | sample0..2 | 1 ns for the capture paths | one sg13g2_buf_4 each, dummy loads to eight clock pins |
| rclk | rclk | 4 ns | built by the flow (sg13g2_buf_2); the output registers behind sg13g2_lgcp_1 with two leaf buffers |
| rst_n (chop register) | rst_n | 40 ns | stopped at the clear gate |

The capture paths from the counter and from p into the sample registers are bounded by
set_max_delay and set_min_delay, and every other crossing is asynchronous.

## Limits

- The overflow bit changes on the same edge as N. A read of N that already shows the wrap with an overflow bit that does not is taken as the start of the range. The sample choice keeps every read 65 ps clear of that edge, so this needs a timing fault.
- With a bubble that turns f = 3 into f = 2, p comes from sample1. A stop late in bin 3 with a long T1 can then take sample1 past the next p change (for T1 = 275 ps and d_p = 0, the last 25 ps of the bin), and the code is 8 high. The sweep's bubble cases use T1 = 250 ps and d_p = 50 ps and do not reach this.
