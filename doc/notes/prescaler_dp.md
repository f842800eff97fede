# Prescaler clock-to-output delay

The first TSPC prescaler divides correctly at tt, ss_cold and ff_hot but misses the 100 ps d_p budget except at ff_hot. The prescaler deck gave 140 ps at tt, 226 ps at ss_cold and 98 ps at ff_hot (schematic, clk from a two-inverter phase buffer, p loaded by two sg13g2_buf_2 inputs).

The slow edge is p falling, which needs b to discharge through M5 and M6 before M7 lifts o. While b is still high at the clock edge, M8 and M9 pull o down, so o first dips and then fights M7. Making M8 and M9 stronger deepened the dip and raised p by up to 0.65 V before enable at ss_cold. Making M5 and M6 stronger moved d_p only a little.

Still to try: a faster discharge of b with a clocked foot shared between stages, a split-output TSPC stage that has no such dip, or taking p from a node one inversion earlier so that the output driver is not in series with the slow edge.

## Second attempt: p from the output stage

We took p straight from the TSPC output node, so the inverter that followed it is no longer in either path. The reset polarity had to flip with it. A local en inverter now forces the input node a low while en is low, so b stays high and the clocked pull-down holds p at 0, and a small NMOS on p keeps it low at power-up, when the output stage floats with clk low. The first rising clk edge after en still sets p to 1. This removed the dip before enable (p stays below 0.04 V at every corner).

The fast edge is now p falling, one stage from clk. The slow edge is p rising, which still waits for b to discharge through the M5 and M6 stack before M7 lifts p, while M9 holds on until b drops. The prescaler deck on this circuit (schematic, `signoff sim benches/blocks.toml prescaler`) gave the following.

| Corner | d_p, first circuit | d_p, p from output stage | divide_ok |
|---|---|---|---|
| tt | 140 ps | 118 ps (p falling 57 ps) | 1 |
| ss_cold | 226 ps | 208 ps (p falling 93 ps) | 1 |
| ff_hot | 98 ps | 82 ps (p falling 42 ps) | 1 |

It still misses the 100 ps budget at tt and ss_cold, but it is faster at every corner, and at tt it leaves p settled 69 ps before bin 3, where the first p sample is used, so this circuit is now the one in analog/. The clk input load moved from 3.6 to 4.5 fF on the rising edge and from 4.1 to 3.2 fF on the falling edge (charge from an ideal ramp at tt, schematic), so the ring's dummies still match it on average.

Two other changes did not help. A sweep of M5 to M9 at tt with p taken from the output stage found no rising edge below 100 ps, and the sizes nearest to it (0.3u M2) stopped dividing at ss_cold because a no longer rose within the clk-low half. Gating M9 from a static inverse of a, with the first stage held during clk high, removed the fight on p, but a reached only 1.1 V and sagged to 0.75 V by coupling as b fell, so b discharged slowly. It gave 89 ps at tt and 220 ps at ss_cold.

The load on p (two buf_2 inputs, p_b and 3 fF) sets the limit more than the topology does. Meeting 100 ps at ss_cold needs about 60 ps at tt for a two-stage path. A buffer on p driven from VDDD cells, or a lighter load on p in the logic, would be the next thing to try.
