* harx_demux14: CMOS 1:4 demultiplexer: a delay cell on d, both edges of ck2, then both edges of
* ck4; the word changes after ck4 RISES and is read at ck4 FALLING; an active-low reset
*
* Ports: d (in, 1.2 V CMOS, 1.25 Gb/s, from a harx_cml2cmos), ck2 (in, 625 MHz from a
*        harx_cmos_div2 on ckc), ck4 (in, 312.5 MHz, ck2 / 2: its edges one divider delay after
*        ck2's rising edges), rst_n (in, 1.2 V CMOS, active low: the sequencer's div_rst_n, the
*        dividers' reset; twelve RESET_B pins, about 40 fF), q0 q1 q2 q3 (out, 312.5 Mb/s each,
*        four consecutive bits, q0 the earliest), vdd (1.2 V), vss
*
* Topology (kit standard cells, thin-oxide, all on vdd):
*   input    Xdl sg13g2_dlygate4sd2_1: dd = d delayed by about 180 ps at tt (below, "why the
*            delay cell").
*   level 1 on ck2 (no buffer: the four cells' own clock inverters are the ck2 load)
*     Xfa  sg13g2_dfrbpq_1  rising-edge flip-flop: a = dd at ck2 rising
*     Xla2 sg13g2_dllrq_1   latch open while ck2 is low: a2 = a, moved to ck2 falling
*     Xfbm sg13g2_dlhrq_1   latch open while ck2 is high, closes at ck2 falling: samples dd there
*     Xfbs sg13g2_dllrq_1   latch open while ck2 is low: b (Xfbm-Xfbs: a falling-edge flip-flop)
*     a2 and b change together just after ck2 falls and hold for a whole ck2 period (1.6 ns):
*     (a2, b) = (bit at ck2 rising, bit at the next ck2 falling), a2 the earlier.
*   level 2 on ck4, through Xb4 sg13g2_buf_2 (c4: eight clock pins)
*     Xe0m/Xe0s, Xe1m/Xe1s  falling-edge flip-flops (dlhrq_1 then dllrq_1): e0 = a2, e1 = b at
*                           ck4 falling (the earlier pair)
*     Xq0..Xq3 sg13g2_dfrbpq_1  at ck4 rising: q0 = e0, q1 = e1, q2 = a2, q3 = b (the later
*                           pair, taken from level 1 directly)
*   reset    rst_n on the RESET_B pin of every storage cell (five dfrbpq_1, four dllrq_1, three
*            dlhrq_1): all of them cleared while rst_n is low.
*
* Reset (rst_n low): every flip-flop and latch output is 0 (a, a2, bm, b, m0, m1, e0, e1 and
*   q0..q3), whatever the clocks and d do, and no cell holds a state of its own: the latches that
*   a static clock closes (the dividers hold ck2 and ck4 low while reset) are reset too. q0..q3
*   stay below 0.001 mV from the operating point on (word bench, dmx14). The dividers on the
*   same rst_n hold ck2 and ck4 low, so the block sees no clock edge until they start.
* Release: the dividers start on one ckc rising edge E1, the first that comes at least their
*   recovery time after rst_n crosses vdd/2 (circuits/harx_cmos_div2.sp); ck2's first rising
*   edge (J = 1) and ck4's first rising edge are made by E1, and this block's cells are out of
*   reset by then (rst_n has reached at least 0.95 V at tt, 0.94 V at ss, 0.96 V at ff when ck2
*   first rises: benches/blocks/div_rst.sp). Then, numbering ckc's rising edges from E1: the
*   word that ck4 rises on at ck2 rising edge J = 1 is 0000 (the reset state), and the word it
*   rises on at ck2 rising edge J = 2m + 1 (m = 1, 2, ...) holds the bits centred on ckc edges
*   E(4m-3), E(4m-2), E(4m-1), E(4m) on q0..q3. So the release fixes the word boundary: the word
*   bench's compare finds the phase this predicts (phase_ok = 1 at tt, ss and ff).
*
* Timing contract (which edge takes which bit; the lane and the word bench rely on it):
*   - Every ck2 edge, rising or falling, is made by one ckc rising edge (harx_cmos_div2 toggles
*     on ckc rising) and takes the stream bit centred on that ckc edge: the bit whose CML input
*     changed 400 ps before the clock's CML input rose. At the pins that bit's d transition
*     came 600 to 720 ps (ff to ss) before the ck2 edge; behind the delay cell (dd) the edge
*     falls near its middle. So ck2 rising edge J and the falling edge after it take two
*     consecutive bits, the rising edge the earlier.
*   - ck4 toggles on ck2 rising edges. If ck4 rises on ck2 rising edge J, then after that edge
*     q0, q1, q2, q3 = the bits sampled at ck2 rising J-2, ck2 falling J-2, ck2 rising J-1,
*     ck2 falling J-1 (four consecutive bits, q0 the earliest).
*   - All four q change together, c4's buffer plus one dfrbpq clock-to-q after ck4 RISES, and
*     hold for a whole ck4 period (3.2 ns). Read them at ck4 FALLING, 1.6 ns after the change
*     and 1.6 ns before the next one: that is the lane's convention (benches/lane/lane.sh
*     compares the word at ck4 falling) and the word bench's.
*   - Which of two ck2 rising edges ck4 rises on, and so which four bits form a word, is set by
*     the reset's release (above).
*   Level 2's margins: a2 and b are stable from ck2 falling + a latch delay to the next ck2
*   falling + a latch delay; ck4 (and c4) switch one divider delay plus the buffer (about 250
*   ps at tt) after ck2 rising, so about 550 ps from either side. e0 and e1 change at ck4
*   falling and are taken 1.6 ns later.
* Why the delay cell: in the lane the 1.25 Gb/s streams change 400 ps before the clock's
*   converter input rises (circuits/top/harx_rx_front.sp), so ckc's rising edges sit mid-bit at
*   the converters' inputs; but ck2 comes one divider delay after ckc (209 ps tt, 288 ps ss,
*   154 ps ff in the word bench), and the clock's converter, which drives the divider and 20 fF
*   of wire, is slower than a stream's, which drives this block's one d pin (193 against 140 to
*   157 ps at tt, 259 against 194 to 206 ps at ss, 146 against 103 to 121 ps at ff). Without the
*   cell ck2's edges would reach the flip-flops about 620 (tt), 720 (ss) and 560 ps (ff) into
*   the 800 ps bit, leaving 180, 80 and 240 ps to the next transition. dlygate4sd2_1 is a chain
*   of the same thin-oxide inverters as the divider, so it tracks it; with it the word bench (ck2 at
*   the DUT's pin against dd's transitions) gives 441 ps since the last transition and 345 ps
*   to the next at tt, 458 / 318 ps at ss, 427 / 366 ps at ff; the flip-flops need dd stable
*   from about 87 ps before to 4 ps after the ck2 pin's edge at tt (dmx14, below), so about
*   340 ps of margin remain on either side at tt. First cut dlygate4sd1_1: 470 / 292 ps at tt
*   (docs/notes/cmos-demux14-sample-phase.md).
* Why latches for the falling edge: ck2 reaches the rising-edge flip-flop and the falling-edge
*   latches through the same net and each cell's own clock inverters, so both edges sample dd
*   with the same delay; an inverter to make a falling-edge flip-flop would shift one edge
*   against the other by its delay.
* Why the word is taken at ck4 rising with the earlier pair pre-stored at ck4 falling: every
*   level-2 capture is a flip-flop (no latch race against its own opening edge), and the word
*   is valid around ck4 falling, where the lane reads it.
*
* Why dlhrq_1 for the three falling-edge masters (not dlhq_1, which has no reset pin): a master
*   closes while its clock is low, which is how the reset dividers hold ck2 and ck4; without a
*   reset it would keep a state of its own there, and the operating point would have more than
*   one solution. dlhrq_1 has the same clock input (0.74 / 0.84 um) and data input (0.55 /
*   0.84 um) devices as dlhq_1 and two more MOS; the clock loads did not move (div_probe: ck2's
*   20-80 % rise 169.59 ps with dlhq_1, 169.54 ps with dlhrq_1, at tt), nor did the sampling
*   (dmx14 setup / hold 261 / -170 ps with dlhq_1, 260 / -169 ps with dlhrq_1; word bench
*   margins 441 / 344 ps and 441 / 345 ps at tt).
* Sizes and reasons: the kit's x1 cells: every output drives one or two cell inputs and at most
*   5 fF at 312.5 MHz or 625 MHz; the buf_2 drives c4's eight clock pins (24.5 fF equivalent
*   with Cwc4, from a scratch run at tt) with edges well inside the 550 ps margin. The d pin is one
*   dlygate input (0.42 um + 0.42 um of gate, under 1 fF), so a harx_cml2cmos drives it fast.
*   Cwc2 3 fF, Cwc4 5 fF: estimated wire loads of the clock forks inside the block.
* The bench loads of the lane's seven streams not carried to a word are in
*   benches/lane/harx_demux14_input.sp: harx_demux14_input (Xdl and level 1 of this file, kept
*   identical; 104 MOS) and harx_demux14_load7 (seven of them at 30 MOS, calibrated against seven
*   harx_demux14_input within 0.6 ps and 2.3 % at tt by benches/blocks/dmx14_load.sp). This block
*   is 312 MOS (the cells' instances).
*
* Figures (from the schematic):
*   benches/blocks/dmx14.sp at tt (CMOS drivers of 30 ps edges: d from an inv_2, ck2 from a
*   buf_4, ck4 from a buf_2; seven other stages as harx_demux14_load7; 5 fF on each q; rst_n
*   released through 1 kohm before the clocks start):
*     q0..q3 under 0.001 mV while rst_n is low; 0 errors in 48 bits (PRBS7, word read at ck4
*     falling); ck4 rising -> last q 334 ps; delay cell 162 / 183 ps (rise / fall, from the
*     inv_2's edge); vdd 153 uA, 184 uW; sampling window at the pins (bisection, 8.75 ps
*     steps): setup 260 ps, hold -169 ps, i.e. dd must be stable from 87 ps before to 4 ps
*     after the ck2 pin's edge: a 91 ps aperture (the delay cell's 21 ps rise/fall difference
*     and the steps included).
*   word bench (benches/word/word.sh: fed by harx_cml2cmos from a 600 ohm CML PRBS7 source,
*   ck2/ck4 from the converter and divider chain on a 1.25 GHz CML clock, the lane's loads,
*   rst_n released through 1 kohm at 3 ns):
*     0 errors in 160 bits at tt, ss and ff, at the phase the release predicts (phase_ok = 1);
*     q0..q3 under 0.001 mV while rst_n is low; vdd 156 uA, 187 uW at tt (166 uW ss, 213 uW
*     ff); ck4 rising -> q 314 ps tt, 437 ps ss, 224 ps ff; sampling 441 / 345 ps (above).
*   Power of one harx_demux14 at tt: 187 uW (word bench, its own vdd source).
.subckt harx_demux14 d ck2 ck4 rst_n q0 q1 q2 q3 vdd vss
* ---- input delay (centres ck2's edges on the bits)
Xdl  dd d   vdd vss sg13g2_dlygate4sd2_1
* ---- level 1: both edges of ck2
Xfa  a  ck2 dd  rst_n vdd vss sg13g2_dfrbpq_1
Xla2 a2 a   ck2 rst_n vdd vss sg13g2_dllrq_1
Xfbm bm dd  ck2 rst_n vdd vss sg13g2_dlhrq_1
Xfbs b  bm  ck2 rst_n vdd vss sg13g2_dllrq_1
* estimated wire load: ck2 fork to the four cells
Cwc2 ck2 vss 3f
* ---- level 2: the earlier pair at ck4 falling, the word at ck4 rising
Xb4  c4 ck4 vdd vss sg13g2_buf_2
Xe0m m0 a2  c4  rst_n vdd vss sg13g2_dlhrq_1
Xe0s e0 m0  c4  rst_n vdd vss sg13g2_dllrq_1
Xe1m m1 b   c4  rst_n vdd vss sg13g2_dlhrq_1
Xe1s e1 m1  c4  rst_n vdd vss sg13g2_dllrq_1
Xq0  q0 c4  e0  rst_n vdd vss sg13g2_dfrbpq_1
Xq1  q1 c4  e1  rst_n vdd vss sg13g2_dfrbpq_1
Xq2  q2 c4  a2  rst_n vdd vss sg13g2_dfrbpq_1
Xq3  q3 c4  b   rst_n vdd vss sg13g2_dfrbpq_1
* estimated wire load: c4 fork to the eight cells
Cwc4 c4 vss 5f
.ends harx_demux14
