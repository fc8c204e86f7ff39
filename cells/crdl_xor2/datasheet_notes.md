# crdl_xor2: usage notes

These notes go into the datasheet of every drive of crdl_xor2.

## Inputs
- Of two dual-rail inputs that arrive at different times, the late pair drives A and A_N, the pass
  devices' sources. B and B_N drive gates only.
- Every data rail must be low while CK is high. A source pair driven by kit gates is static and
  complementary and settles before CK falls. A source pair held at 0 V while a gate rail rises pulls X
  and X_N both low, and EO then rises before the data (design review DR-26).
- A gate rail rises only after CK has fallen at the cell.
- EI rises after the data. In a chain it is the previous stage's EO.

## Capturing X and X_N
- When CK rises, MN1 and MP8 pull X and X_N to the precharge level within tens of picoseconds, and the
  Liberty has no arc from CK to the outputs. A kit flip-flop must never take X or X_N on the cells' own CK.
- Clock the capturing flip-flop from a branch that leads the cells' CK by a kit delay cell, declared in
  the SDC as a generated clock, so that the lead exceeds the flip-flop's hold plus the clock skew
  (design review DR-25). The routed block in flow/block does this with one sg13g2_dlygate4sd3_1.
- The gate pairs that kit gates drive must also fall when the leading clock rises, so that a new word
  cannot reach the cells in the lead (flow/block: NOR3 of clk, ck and the register's output).
