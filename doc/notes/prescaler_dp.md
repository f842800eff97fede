# Prescaler clock-to-output delay

The first TSPC prescaler divides correctly at tt, ss_cold and ff_hot but misses the 100 ps d_p budget except at ff_hot. The prescaler deck gave 140 ps at tt, 226 ps at ss_cold and 98 ps at ff_hot (schematic, clk from a two-inverter phase buffer, p loaded by two sg13g2_buf_2 inputs).

The slow edge is p falling, which needs b to discharge through M5 and M6 before M7 lifts o. While b is still high at the clock edge, M8 and M9 pull o down, so o first dips and then fights M7. Making M8 and M9 stronger deepened the dip and raised p by up to 0.65 V before enable at ss_cold. Making M5 and M6 stronger moved d_p only a little.

Still to try: a faster discharge of b with a clocked foot shared between stages, a split-output TSPC stage that has no such dip, or taking p from a node one inversion earlier so that the output driver is not in series with the slow edge.
