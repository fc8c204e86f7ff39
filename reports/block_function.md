## Function at transistor level

The block computes y = a ^ b ^ c on 8 bits through two ranks of crdl_xor2_1 between kit flip-flops, with
the CRDL cells' CK lagging clk by one sg13g2_dlygate4sd3_1. We simulate a flat netlist of it with every
cell as the netlist that `signoff extract` writes for it, the kit's cells as well, in one plain ngspice
deck a corner with the project's model includes and options. Cells without a signal pin (fillers,
decaps, taps) are left out and counted in the deck. The deck holds the cells' own extracted capacitance
and no wiring of the block.

The runs below are on the hand netlist, flattened by yosys (`make build/blocksim/flat.v`). It holds 97
cells, and the deck 1867 transistors with the DR-26 cell. The routed block's final netlist has not been run yet.

### Stimulus and reading

- rst_n is low from the start and rises at 5 ns, in the clk low before clk's first rise at 10 ns.
- clk has a 10 ns period, 5 ns high and 5 ns low, the shortest CK phases crdl_xor2_1 claims. Every
  source has 100 ps edges.
- Eight words (a, b, c), drawn once with `random.Random(32)` and kept in the bench settings, change 1 ns
  after a clk rise, one a period.
- A word is captured two clk rises after it is applied, and y and y_n are read 4 ns after that rise. A
  bit below 20 % of VDD reads 0, one above 80 % reads 1, and one between fails its word. y must equal
  a ^ b ^ c and y_n its complement.

### Result

Run: `make block-function BLOCK_NETLIST=build/blocksim/flat.v` on commit 03988cb, both corners at once
on two cores. Every word matched at both corners. The same target on commit c9f4927 gave the same
figures.

| word | a | b | c | a ^ b ^ c | y, typ | y_n, typ | y, slow | y_n, slow |
|---|---|---|---|---|---|---|---|---|
| 1 | 00100111 | 01101101 | 01001010 | 00000000 | 00000000 | 11111111 | 00000000 | 11111111 |
| 2 | 10011011 | 01111001 | 11111110 | 00011100 | 00011100 | 11100011 | 00011100 | 11100011 |
| 3 | 00001100 | 00010011 | 00110011 | 00101100 | 00101100 | 11010011 | 00101100 | 11010011 |
| 4 | 10100110 | 10101001 | 00011101 | 00010010 | 00010010 | 11101101 | 00010010 | 11101101 |
| 5 | 11110000 | 10111101 | 00000000 | 01001101 | 01001101 | 10110010 | 01001101 | 10110010 |
| 6 | 01000000 | 00000100 | 11111000 | 10111100 | 10111100 | 01000011 | 10111100 | 01000011 |
| 7 | 01100111 | 10010011 | 01100111 | 10010011 | 10010011 | 01101100 | 10010011 | 01101100 |
| 8 | 11100100 | 00101001 | 10101011 | 01100110 | 01100110 | 10011001 | 01100110 | 10011001 |

### Lead of the capture

We measure bit 0 at each of the eight capture edges, from clk's 50 % point at the capture flip-flop's
CLK pin:

- to ck's 50 % point at the CK pin of rank 2;
- to D of reg_y (x2) and of reg_y_n (x2_n) leaving its evaluated level, that is crossing 10 % of VDD
  away from its rail.

The hold time is that of the hold_rising arc from CLK to D of the capture flip-flops' cell, as the netlist
places it (sg13g2_dfrbp_1 here), in the kit's Liberty at the corner. We take the column at the first related_pin_transition at or above the greatest CLK transition
seen (60.0 ps from 20 % to 80 %, so the 516.36 ps column) and the greatest value of rise_constraint and
fall_constraint in it. At both corners that is fall_constraint at a constrained_pin_transition of
18.6 ps. The check fails where D is not within 10 % of VDD of its rail at the edge, or where the least
lead is below the hold time.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| clk to ck at rank 2, least of 8 edges | 800.3 ps | 1232.3 ps |
| clk to D leaving its level, least of 16 (word 2, reg_y, x2 rising) | 174.3 ps | 267.3 ps |
| hold of sg13g2_dfrbp_1 at that table point | 69.6 ps | 99.6 ps |
| lead less hold | 104.7 ps | 167.8 ps |

| word | ck, typ | x2, typ | x2_n, typ | ck, slow | x2, slow | x2_n, slow |
|---|---|---|---|---|---|---|
| 1 | 805.2 | 1109.4 | 903.5 | 1238.9 | 1742.1 | 1417.4 |
| 2 | 802.4 | 174.3 | 899.4 | 1236.2 | 267.3 | 1412.0 |
| 3 | 801.6 | 1099.0 | 898.8 | 1234.6 | 1727.7 | 1410.7 |
| 4 | 803.6 | 259.2 | 260.3 | 1237.9 | 403.2 | 405.1 |
| 5 | 801.9 | 394.0 | 309.1 | 1235.3 | 624.0 | 481.5 |
| 6 | 800.3 | 231.7 | 238.8 | 1232.3 | 360.8 | 368.2 |
| 7 | 804.1 | 295.7 | 180.1 | 1240.6 | 469.0 | 278.4 |
| 8 | 806.7 | 1104.7 | 903.7 | 1239.4 | 1733.8 | 1415.8 |

All figures are in ps from clk at CLK. Note that the delay cell sets the lead only where no source of
bit 0 changes at the edge (words 1, 3 and 8): there x2 and x2_n hold until ck has risen and MN1
equalises them. At every other edge they leave their levels 174 ps to 394 ps after clk at typ, well
before ck rises. The input flip-flops take the next word on the same clk rise, and until ck rises the
gate pairs pass the new B rails of either rank and rank 1 passes its new A rails, so x2 starts to follow
the next word a flip-flop's clock-to-output delay and one or two stages after clk. The capture still holds the kit's hold
time at both corners, but its margin comes from that path and not from the delay cell.

### DR-26

One more extracted crdl_xor2_1, off the block, runs in the same deck from ideal sources. CK is high from
the start, falls at 5 ns and rises 5 ns later. A_N and B_N stay at 0 V, and A is at 0 V while CK falls.
B and EI rise 100 ps after CK starts to fall, and A rises 1 ns after B. X and X_N carry 5 fF and EO 2 fF.

| node | typ, A starts to rise | typ, end of CK low | slow, A starts to rise | slow, end of CK low |
|---|---|---|---|---|
| X | 0.039 V | 0.000 V | 0.035 V | 0.000 V |
| X_N | 0.039 V | 1.200 V | 0.034 V | 1.080 V |
| EO | 1.194 V | 1.200 V | 0.789 V | 1.080 V |

| crossing, from B's 50 % point | typ | slow |
|---|---|---|
| X to 20 % of VDD | 60 ps | 86 ps |
| X_N to 20 % of VDD | 58 ps | 83 ps |
| EO to 80 % of VDD | 577 ps | 1010 ps |

This is the hazard as DR-26 gives it. With the source pair at 0 V, B pulls both outputs low within
about 60 ps at typ and 86 ps at slow, and EO rises on the two low outputs. At typ EO reaches 80 % of VDD
423 ps before A's 50 % point and stands at 99 % of VDD as A starts to rise. At slow it reaches 80 % 10 ps
after A's 50 % point and stands at 73 % of VDD as A starts to rise. The outputs end CK low at the values A = B = 1
gives (X low, X_N high), but a stage enabled by this EO would evaluate while both its sources are low.
The figures are reported and never judged.

### Pending rows and failures

A mismatch fails the check unless signoff/pending holds `block:function:CORNER`, and a lead below the
hold time fails unless it holds `block:lead:CORNER`. A listed row under which nothing fails must go. A
missing corner, a missing, failed or garbled measure, an ngspice error line, a log without its end marker
or a transient that stopped short fails the check at once. A DR-26 crossing that never comes is printed
as such.

### Run time

Each corner, run alone on one core with the deck of commit c9f4927 (`taskset -c 6` for typ and
`taskset -c 7` for slow, at the same time, `python3 -m yacrdl.blocksim run build/blocksim/flat.v
--corner CORNER`), took 310.9 s at typ and 346.1 s at slow. The whole make target, pinned to two cores
with `taskset -c 6,7`, took 377 s on commit c9f4927 and 323 s on commit 03988cb, the layout and
`signoff extract` included, while other work shared the machine. The transient's 20 ps step limit, the
limit of the chain-state bench, sets the count: 4918 time points over 95 ns, 63 ms to 70 ms each for
the 1867 transistors.
