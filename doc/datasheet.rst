.. ---------------------------------------------------------------------------
.. datasheet.rst    toulane slice datasheet
.. ---------------------------------------------------------------------------

=================
toulane datasheet
=================

1. Description
==============

toulane is a 2 GBd single-ended die-to-die transmit and receive slice in
SKY130 at 1.8 V for chiplets on an organic package. A slice carries sixteen
data lanes, a spare and a forwarded 500 MHz clock over an 8 mm coupled trace.
The receiver is unterminated and recovers data by three-times oversampling
with digital phase picking, after the digital PLL of the 1.04 GBd low-EMI
digital video interface (IEEE JSSC, May 1998, Section IV.B). Each lane
deskews itself with no analog delay line.

The transmitter registers 8-bit words at 250 MHz, serialises them through a
2:1 stage and a quarter-rate 4:1 mux, and drives the pad through a
series-terminated CMOS driver. The forwarded clock uses the same serialiser,
mux and driver with the pattern 0011, so it tracks the data over process,
voltage and temperature. At the receiver, twelve StrongARM samplers compare
the pad with vref on twelve phases of the received clock, 166.7 ps apart. A
1:2 demultiplexer hands 24 samples per 4 ns to the logic, which forms 48
samples per 125 MHz word, picks the centre sample of each bit and delivers a
16-bit word.

One data lane and the clock lane are built in hand-written SPICE on the
kit's devices. Sixteen data lanes and the spare exist in the logic and in
the statistical model. At each corner, block simulations set the model, the
slice logic trains on the model (trim, pick and word alignment), and the
transistor lane runs with the pick and trim codes that the logic found
there.

2. Blocks and ports
===================

Every block is one subcircuit in ``spice/<block>.spice`` with kit devices,
junction areas and estimated wire loads (capacitors named ``Cw``), except
the sampler, whose wiring is in its layout (Section 4.3). The data
lane and the clock lane use the same TX blocks. The two /2 dividers are one
per slice. The blocks and their ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Ports
     - Function
   * - tx_clkdiv
     - ck0 ck180 rstb clk250 vdd vss
     - /2 of ck0, rstb retimed by two flops on ck180
   * - tx_ser2
     - d0..d7 clk250 ck0 ck90 ck180 ck270 q0..q3 vdd vss
     - word register on clk250, 2:1 nibble mux, q retimed per window
   * - tx_mux4
     - q0..q3 ck0 ck90 ck180 ck270 out vdd vss
     - quarter-rate 4:1 mux, bit k passes while ck(k) is high and ck(k+1)
       is low
   * - tx_driver
     - in pad vdd vss
     - tapered pre-driver, output stage and kit poly series resistors
   * - tx_clkbuf
     - in out vdd vss
     - buffer for one TX phase
   * - rx_clkrx
     - pad out vdd vss
     - CMOS receiver for the forwarded clock
   * - rx_clkbuf
     - in out vdd vss
     - buffer for one sampling phase
   * - rx_clkdiv
     - ph9 rstb clk250 vdd vss
     - /2 of ph9, rstb retimed by two flops on ph9
   * - rx_sampler
     - inp vref clk cal trim0..trim6 q qb vdd vss
     - StrongARM, NAND SR latch, 7-bit trim on the reference side, series
       calibration gate
   * - rx_vrefcap
     - vref vss
     - MIM decoupling on the lane's vref
   * - rx_demux
     - s0..s11 ph3 ph9 clk250 d0..d23 vdd vss
     - retimes the samples into the ph9 domain and splits them into 24 per
       clk250 period, in time order

The signal conventions below hold between the blocks.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Signal
     - Convention
   * - d0..d7 of tx_ser2
     - registered on one rising clk250 edge, d0 sent first
   * - ck0..ck270
     - 500 MHz, 0.5 ns apart, each TX phase through its own tx_clkbuf
   * - ph0..ph11
     - 500 MHz, T/12 = 166.7 ps apart, made by the bench DLL from the
       rx_clkrx output, each through its own rx_clkbuf
   * - s0..s11
     - sampler k takes s_k on the rising edge of ph_k, q high when inp is
       above vref, held by the SR latch until the next decision
   * - d0..d23 of rx_demux
     - d0..d11 are s0..s11 of the earlier 2 ns and d12..d23 of the later
       2 ns, captured on the rising clk250 edge
   * - trim6..trim0
     - offset binary, code 64 is the mid code, code 127 lowers the threshold
       most
   * - cal
     - high opens the pad switch in front of the series gate and ties the
       series gate's input to vref

3. Channel
==========

The channel is the project's own model of an 8 mm fine-line copper trace on
an organic build-up substrate, and no compliance with a standard is claimed.
Three coupled lines (aggressor, victim, aggressor) and a separate clock line
share one parameter file, ``channel/rlgc.toml``. ``toulane.channel`` builds
the scikit-rf network and writes the SPICE ladder into
``build/channel/channel.spice``. The ladder has 16 pi sections of 500 um.
Each series arm holds the DC resistance, five parallel R-L branches fitted to
the skin-effect resistance over 10 MHz to 10 GHz, and the external
inductance coupled to the neighbours by K elements. Every capacitor carries
four series R-C branches fitted to a wideband Debye dielectric. Pads and ESD
are 200 fF at each end of every line. The channel has no temperature or
process dependence.

The per-unit-length parameters are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - Parameter
     - Trio
     - Clock
     - Unit
   * - Self inductance
     - 0.312
     - 0.312
     - nH/mm
   * - Mutual inductance, neighbour and across
     - 0.075, 0.019
     - n/a
     - nH/mm
   * - Capacitance, Maxwell diagonal (outer, victim)
     - 0.0980, 0.1030
     - 0.0950
     - pF/mm
   * - Mutual capacitance, neighbour and across
     - 0.0165, 0.0012
     - n/a
     - pF/mm
   * - DC resistance
     - 6.00
     - 6.00
     - ohm/mm
   * - Skin resistance at 1 GHz
     - 1.20
     - 1.20
     - ohm/mm
   * - Loss tangent at 1 GHz
     - 0.015
     - 0.015
     -
   * - Pad and ESD capacitance, each end
     - 200
     - 200
     - fF

The figures below are in a 50 ohm reference with the other ports
terminated and the pads excluded unless stated. The model column comes from
the scikit-rf network in ``tests/test_channel.py``. The ladder column comes
from the schematic ladder in the block deck ``channel`` at tt_025C_1v80.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Model
     - Ladder
   * - Victim |S21| at 1 GHz
     - -3.99 dB
     - -3.98 dB
   * - Victim |S21| at 1 GHz with pads
     - -4.02 dB
     -
   * - Near-end crosstalk to a neighbour at 1 GHz
     - -28.9 dB
     - -28.85 dB
   * - Far-end crosstalk at 1 GHz
     - -46.5 dB
     - -46.6 dB
   * - Clock line |S21| at 1 GHz
     - -3.97 dB
     - -3.95 dB
   * - Time of flight, slowest mode of the trio
     - 45.8 ps
     -
   * - Pulse response peak, 1 V and 500 ps, 50 ohm to 50 ohm
     - 0.328 V
     - 0.327 V

The plot ``doc/channel_loss.png`` is made by ``scripts/plot_channel.py``.

.. image:: channel_loss.png

4. Block figures
================

The figures in this section come from the block decks in ``benches/blocks/``,
run by ``signoff sim`` on the schematic with estimated wire loads at the
three corners of the specification. Outside Section 4.3 no figure comes
from an extracted layout, because the drawn sampler is not placed back yet.
The sampler figures of Sections 4.2 and 5 were made while its schematic
still carried 0.5 to 1 fF of estimated wire load per node. Each row that the configuration holds is
named in the last column. A table whose run is not named otherwise gives the
figures of the clean-clone CI run of commit 998341e.

4.1 Transmitter
---------------

The driver is a tapered pre-driver with skewed gate drivers, an output stage
of 180 um PMOS and 200 um NMOS, and separate kit poly series resistors for
the pull-up and the pull-down. The serialiser registers the word on one
clk250 edge, loads the two nibbles into latches, and launches each q(k) on
ck(k+2), 1 ns before its mux window opens. Its latches and flop masters are
dynamic for at most 3 ns, so the TX phases must keep running for the block
to hold its data. The 4:1 mux decodes each window from two phases first and
then drives a shared node through two-device branches.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Row
   * - Driver pull-up resistance, ohm
     - 50.1
     - 57.7
     - 42.9
     - driver_rout_pu, 37.5 to 62.5
   * - Driver pull-down resistance, ohm
     - 49.3
     - 58.9
     - 40.8
     - driver_rout_pd, 37.5 to 62.5
   * - Driver 20-80 % pad edge, ps
     - 35.0
     - 43.5
     - 27.4
     - driver_edge, at most 80
   * - Driver input capacitance, fF
     - 5.7
     - 5.7
     - 5.7
     - driver_cin, at most 10
   * - TX phase buffer edge, ps
     - 37.2
     - 43.8
     - 31.1
     - clkbuf_edge, at most 60
   * - TX phase buffer duty error, ps
     - 0.4
     - 4.3
     - 2.1
     - clkbuf_dcd, at most 10
   * - tx_clkdiv phase slips over 20 releases
     - 0
     - 0
     - 0
     - tx_clkdiv_phase_slips, 0
   * - Serialiser word errors, launch 0.9 to 2.4 ns
     - 0
     - 0
     - 0
     - ser_word_errors, 0
   * - Serialiser q setup and hold to its window, ps
     - 823, 635
     - 758, 683
     - 868, 605
     - ser_q_setup, ser_q_hold, at least 300
   * - Mux data-dependent jitter, ps
     - 2.5
     - 2.6
     - 2.3
     - mux_ddj, at most 20
   * - Receive pad peak, pad deck, V
     - 1.898
     - 1.801
     - 1.996
     - pad_overshoot_peak, at most 1.95
   * - Receive pad trough, pad deck, V
     - -0.100
     - -0.092
     - -0.107
     - pad_overshoot_trough, at least -0.3
   * - Pad crosstalk on a settled victim, high and low, mV
     - 98, 100
     - 91, 92
     - 106, 107
     - printed
   * - Driver overshoot and undershoot of its own edges, mV
     - 20, 8
     - 21, 8
     - 18, 8
     - printed

The TX phase buffer's input stage was widened for the crossed corners of
Section 9 (Xp1 7 um, Xn1 2.6 um, Xn2 5.25 um), which cut its delay at the
typical corner from 91 to 73 ps and raised its input capacitance from 6.8 to
11.8 fF. Its figures in the table above come from the tx_clkbuf deck run on
that design at each corner (schematic, signoff sim, commit fbf8418). Held at
-40 C, its duty error is 1.6, 4.7 and 2.1 ps at the three corners (row
clkbuf_dcd_cold). The pad deck rows come from ``signoff sim`` of the bench
pad_overshoot on commit 2934a10 (schematic), with every line ending in
850 fF of samplers and wire, and are discussed in Section 5.

4.2 Receiver
------------

The sampler is a StrongARM comparator with a low-threshold 10/0.15 input
pair, low-threshold 2/0.15 latch nfets, 2/0.15 latch pfets, a 40 um tail,
1.5 um precharge devices and a NAND SR latch. The trim moves the threshold
in the voltage domain on the reference side, so no trim device or wire
touches the integration nodes x1 and x2. A 7-bit R-2R ladder of 0.35 um
xhigh_po strips (2R is one 40 um strip of about 266 kohm) is switched
between the rails by an inverter per bit, and a 40 um strip and a 4.5 um
strip divide its output against vref onto the node gt, so that gt = vref +
alpha (vdac - vref) with alpha about 0.068. The step is about 0.96 mV and
the full code moves gt about 61 mV each side of the mid code 64 at 1.8 V.
Every resistor is the same strip, so alpha and the step are ratios that
hold over corners and temperature. A higher code lowers the threshold. gt
is held by a 5/7 um nfet gate (about 300 fF), and its Thevenin resistance
of about 30 kohm gives a 9 ns time constant, so the logic waits 16 lines
(64 ns) after each code change of its search. While the sampler is
clocked, the kicks that the reference copies pass back leave gt about
15 mV above its operating point at the typical corner, so the settled
threshold lies that much above the one of the first decisions. The
calibration, which runs clocked, takes it up, at the cost of that much of
the trim range on one side. Each sampler draws at most
about 2 uA from vref at the end codes and well under 1 uA at trimmed
codes.

While cal is high, a pad switch (12/12 um) between inp and the node gp_in
opens, and a tie holds gp_in at vref. The tie is two 6/12 um halves in
series whose middle node tm a 1 um nfet grounds while cal is low, so the
pad's edges on gp_in do not reach vref through the open tie's source and
drain strips. An always-on series gate (3/4 um) joins gp_in to the
comparator's gate gp, so the kick of each decision drains through the
same series gate in operation and in calibration. The reference side is
the same path: gt reaches gn through copies of the pad switch and of the
split tie, switched by cal as the originals are, and a copy of the series
gate, so gn sees the pad switch's path in operation and the tie's path in
calibration, as gp does. With the copies held in their operating states,
the split tie's higher resistance left the offset after trim about 9 mV
low on average at the typical corner. Without the copies, gp kept 50 to 60 mV
more of the precharge kick than gn at ss, -40 C and code 0, which bent the
threshold against the code (design failure note on the uneven kick). Every
nfet from inp to gp and its copies is low-threshold, because standard
nfets reach about 50 kohm at mid-rail at ss, -40 C and 1.71 V, and the pad
switch's nfet is 12 um, because at 6 um gp_in followed a 10 mV input step
by only about half within a clock period there (design failure note on
the cold decision of the drawn sampler). The cal
inverter is 6/12 um, so that pad edges coupled through the open pad switch
do not move calb and, through it, vref. The demultiplexer retimes s0 to s5 on ph9
and s6 to s11 on ph3, holds the earlier cycle in a second ph9 register, and
loads all 24 outputs on every second ph9 edge through a glitch-free gated
clock whose select is clk250 sampled on ph3.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Row
   * - Sampler decision for 10 mV, codes 0, 64 and 127, ps
     - 189 to 219
     - 257 to 464, 464 not met
     - 153 to 159
     - decision_low, _mid, _high, at most 400
   * - Trim range, smaller side, mV
     - 64.7
     - 51.7
     - 68.0
     - trim_range, at least 45
   * - Largest trim step, mV
     - 1.05
     - 1.03
     - 1.10
     - trim_step, at most 3
   * - Output flips while the input moves in precharge, of 21
     - 0
     - 0
     - 0
     - hold_flips, 0
   * - Sampler input capacitance in evaluation, fF (extraction, 25 C)
     - 96.7
     -
     -
     -
   * - vref shift with cal high, inp at 0 V or vdd, mV
     - 0.006
     - 0.85
     - 0.077
     - cal_vref_shift, at most 1
   * - vref shift with cal high, PRBS7 at inp, mV
     - 8.65, not met
     - 6.47, not met
     - 9.98, not met
     - cal_vref_shift, at most 1
   * - Spread of calibration codes over those inputs
     - 2, not met
     - 2, not met
     - 2, not met
     - cal_code_spread, at most 1
   * - vref ripple, twelve samplers on twelve phases, mV
     - 1.80
     - 1.61
     - 2.12
     - vref_ripple, at most 3
   * - Forwarded-clock receiver duty cycle, %
     - 50.6
     - 50.0
     - 50.8
     - clkrx_duty, 40 to 60
   * - Phase buffer 20-80 % rise and 80-20 % fall, ps
     - 40.2, 34.7
     - 49.6, 44.2
     - 33.4, 26.8
     - rx_clkbuf_rise, rx_clkbuf_fall, at most 50
   * - Phase buffer delay difference, one sampler each, ps
     - 1.37
     - 1.68
     - 1.12
     - rx_clkbuf_phase_error, at most 10
   * - The same, worst of 30 mismatch seeds, ps
     - 3.69
     - 4.80
     - 2.90
     - rx_clkbuf_phase_error_mismatch, at most 10
   * - rx_clkdiv phase slips over 20 releases
     - 0
     - 0
     - 0
     - rx_clkdiv_phase_slips, 0
   * - Demultiplexer order errors
     - 0
     - 0
     - 0
     - demux_order_errors, 0
   * - Demultiplexer least stable window, ns
     - 3.92
     - 3.91
     - 3.94
     - demux_stable, at least 3

The phase buffer is an n3/p6.75 input stage driving an n10/p28 output
stage (widths in um). Each phase drives one drawn sampler, whose clock
input is about 60 fF of gates and 14 fF of its own wiring, and the block
bench loads every buffer with a real sampler at the mid trim code plus 5
or 11 fF of wire. On the drawn sampler the earlier n8/p22 stage rose in
54.2 ps at the slow corner, so it was widened, and the rise now reads
49.6 ps there, the buffer's thinnest margin. The rise, fall and delay
difference come from ``signoff sim`` of the bench rx_clkbuf without its
mismatch samples on commit 783da9b (extracted sampler as load, schematic
buffer). The mismatch row is from the n8/p22 stage (commit eba0ba5) and
is run again by CI.

The sampler's decision, trim and hold figures come from ``signoff run
signoff/rx_sampler.toml`` on the working tree of this layout and the
calibration figures from ``signoff sim`` of bench rx_sampler_cal on the
same tree, all on the extraction. The decision column gives the range over
codes 0, 64 and 127 at -40 and 125 C, the trim columns the worse
temperature. The rx_sampler deck finds each threshold with a servo over
120 ns of clocking, so gt has settled, and times the decisions in the
same run (design failure note on the servo search). The input capacitance
and energy per decision come from the same deck at the typical corner and
25 C on the extraction.

The ripple deck runs twelve samplers on twelve phases with cal low, PRBS7
at inp through 51 ohm and vref through 500 ohm with 5.8 pF, the low-corner
value of rx_vrefcap. It reads the largest deviation of vref from vdd/2
between 12 and 36 ns, a window that holds the pattern's longest runs of
seven ones and six zeros. With the split tie it reads 1.5 to 2.1 mV on
the extraction at tt, ss and ff at both temperature ends, against 3.7 to 5.0 mV with the single tie, which coupled
gp_in to vref by 1.3 fF per sampler. With cal high the open pad switch
still couples inp to gp_in by 1.79 fF, which the closed tie passes on to
vref, so PRBS7 on inp moves vref by 6.5 to 10.0 mV in the calibration deck
and the code found then lies 2 codes from the others, while a pad held at
either rail moves vref by 0.006, 0.85 and 0.077 mV at tt, ss and ff. In training the partner sends
idle words of zeros during CAL. Both calibration rows stand in the pending
list with the attempts made (design failure note on the tie coupling).

The sampler mismatch bench (bench ``sampler``) runs one sampler with inp
through the pad network (50 ohm, 200 fF, 48 ohm and 230 fF). Its vref comes
through 6 kohm and 0.48 pF, a lane's 500 ohm and rx_vrefcap scaled by
twelve, so the trim's DC current from vref of a lane's twelve trimmed
samplers is in the offsets, which are read against mid-rail. In the deck it
runs the trim search of the logic with cal high, seven steps of one
decision each, bisects the threshold with cal low at the final code in
twelve steps, and reads the trim steps on each side of the final code from
operating points of the trim voltage. Thirty fixed seeds at each corner on
the extraction (``signoff sim`` of bench sampler with 30 samples on the
working tree of this layout) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Offset after trim, magnitude, mV (at most 10)
     - 0.04 to 2.45
     - 0.18 to 3.33
     - 0.18 to 5.09
   * - Trim step beside the final code, mV (at most 3)
     - 0.92 to 3.29, not met
     - 0.87 to 1.00
     - 0.96 to 2.47

The row sampler_offset is met. The design review found the ladder's step
between codes 63 and 64 spread by 0.99 mV (one sigma) over 200 DAC seeds.
On this layout seed 29 at tt settles on code 63, whose step to code 64
reads 3.29 mV, so row trim_step_final stands in the pending list until
the top of the ladder is segmented or its resistors grow (design review
finding V7).

The calibration path totals about 5 kohm at mid-rail on each side, and
with the comparator's gate it forms a time constant that the model
measures at every corner. The lane figures of Section 5 include it.

4.3 Sampler layout
------------------

The sampler is the one drawn block. ``layout/rx_sampler.tcl`` places the
kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and res_xhigh_po_0p35 generators
in Magic at coordinates written in the script and draws its own wires,
taps, rings, wells and labels, and ``make layout`` writes the GDS and the
extraction into ``build/layout/``. Every device size stands in one table at
the top of the script. The cell is 29.0 um wide and covers 1,592 um2,
against an aim of 1,500 um2. The split tie and the 12 um pad nfets cost
about 110 um2 of it. The comparator sits at the top, symmetric about one
vertical axis, with the calibration path and its reference copies below
it, the decoupling gate right of the axis and the trim ladder as a column
of strips at the bottom.
vdd and vss run on metal 4 stripes across the whole width and reach the
rows from both sides. Every port is labelled in the top cell.

.. image:: rx_sampler_layout.png

The matched groups are arranged as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - Input pair
     - four 2.5 um fingers in one row, ABBA about the axis, a dummy at each
       end, inside a p+ ring
   * - Latch nfets and pfets
     - interleaved ABA about the axis with dummies at both row ends, the
       nfets inside the p+ ring and the pfets inside an n+ ring in their
       own n-well
   * - Precharge and SR latch
     - mirrored about the axis, every pfet of the latch row on the row's
       lower edge
   * - Pad switch, tie, series gate
     - left of the axis in a well of their own, away from the latch and
       precharge pfets; their reference copies mirrored right of the axis,
       so gp_in and gn_in see the same diffusion and wiring, with the cal
       inverter on the axis. The pad switch's strips run gp_in, inp,
       gp_in with contacts over the middle 30 % of each finger, and the
       tie's run gp_in, tm, vref, tm, gp_in, so inp and vref face only
       gp_in or a grounded middle node
   * - Trim ladder
     - 0.35 um strips side by side at 0.83 um pitch with their feet on one
       line, a dummy strip on vss at each end, the bit switches along the
       top edge

The node capacitances below are the totals to all other nets in the
project's extraction, wiring only, against the budget the design was
sized to. The budget of x1 and x2 comes from the plan. o1 and o2 set the
decision at ss, -40 C: on scaled copies of the extraction each fF on them
cost 15 to 20 ps at code 127. gp and gn form the series gate's time
constant.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Net
     - x1
     - x2
     - o1
     - o2
     - gp
     - gn
   * - Budget, fF
     - 20
     - 20
     - 10
     - 10
     - 10
     - 10
   * - Extracted, fF
     - 5.02
     - 4.86
     - 7.60
     - 6.85
     - 7.88
     - 7.68

gp_in and gn_in carry 11.0 and 10.8 fF, gt 14.0 fF, inp 3.2 fF, the tie's
middle nodes tm and rtm 9.2 fF each and clk 14.0 fF. gt and gn_in couple
to no data, clock or trim net. vref couples to gp_in by 0.006 fF and inp
to gp_in by 1.79 fF, through the open pad switch's strips (design failure
note on the tie coupling). The largest couplings left unequal are o1 and
o2 to vss, from o1's outer strips beside the latch nfet dummies, and clk
to o2 and o1.

The benches simulate the project's own extraction,
``build/layout/rx_sampler_ext.spice``. It is a flat, capacitance-only
extraction by Magic with parallel fingers merged and mult equal to the
finger count, because the kit scales mismatch by mult. signoff checks that
it matches the schematic and holds at least half of Magic's capacitance.
DRC (the kit's KLayout deck and Magic's full rules) finds no violation,
and LVS matches 71 devices and 15 ports, with 215 fF of wiring.

The wiring moves the sampler's figures as the table below gives, at the
typical corner and 25 C (rx_sampler deck in plain ngspice with the kit's
typical models, on the schematic and on the extraction of this layout).

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Schematic
     - Extracted layout
   * - Decision for 10 mV, codes 0, 64 and 127, ps
     - 137, 140, 147
     - 194, 198, 210
   * - Trim range, smaller side, and largest step, mV
     - 63.5, 1.02
     - 65.0, 1.05
   * - Mid-code offset, settled, mV
     - +10.8
     - +14.2
   * - Clock input, fF
     - 60.1
     - 75.5
   * - Input capacitance in evaluation, fF
     - 84.2
     - 96.7
   * - Energy per decision, fJ
     - 261
     - 309

The decision is about 40 % slower on the extraction, mostly through the
7 fF of wiring on each of o1 and o2 and the clock's 14 fF. The clock's
wiring is what pushed the phase buffer's rise past 50 ps (Section 4.2).
The mid-code offset is mostly the settled shift of gt (Section 4.2).

The sampler's own configuration ``signoff/rx_sampler.toml`` holds its block
rows on the extraction at five corners, the slice's three and the sf and
fs processes at -40 C and 1.71 V, each at -40 and 125 C. The table below
gives its rx_sampler deck (``signoff run signoff/rx_sampler.toml`` on the
working tree of this layout, and ``signoff sim`` of the deck at tt and
125 C after the ladder's start point was set, extracted layout).
Thresholds come from the servo once gt has settled, and the decision times
are taken 10 mV about those thresholds.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9 9

   * - Corner
     - tt
     - tt
     - ss
     - ss
     - ff
     - ff
     - sf
     - sf
     - fs
     - fs
   * - Temperature, C
     - -40
     - 125
     - -40
     - 125
     - -40
     - 125
     - -40
     - 125
     - -40
     - 125
   * - Decision, code 0, ps
     - 201
     - 189
     - 351
     - 257
     - 159
     - 153
     - 219
     - 202
     - 332
     - 222
   * - Decision, code 64, ps
     - 201
     - 194
     - 352
     - 276
     - 156
     - 154
     - 219
     - 205
     - 346
     - 241
   * - Decision, code 127, ps
     - 219
     - 203
     - 464
     - 311
     - 155
     - 156
     - 227
     - 212
     - 461
     - 276
   * - Trim range, smaller side, mV
     - 65.7
     - 64.7
     - 51.7
     - 61.6
     - 68.0
     - 68.2
     - 62.1
     - 61.3
     - 55.8
     - 61.6
   * - Largest trim step, mV
     - 1.05
     - 1.04
     - 1.03
     - 0.99
     - 1.09
     - 1.10
     - 1.01
     - 0.98
     - 1.02
     - 0.99
   * - Mid-code offset, settled, mV
     - +12.8
     - +16.8
     - +8.1
     - +12.5
     - +17.5
     - +22.3
     - +14.5
     - +18.1
     - +7.2
     - +11.6
   * - Input capacitance, fF
     - 91
     - 102
     - 88
     - 101
     - 93
     - 101
     - 85
     - 98
     - 92
     - 103

The decision misses its 400 ps row only at code 127 at the lowest supply
and -40 C with the slow nfet, 464 ps at ss and 461 ps at fs. Both the
pfets of the latch and of the SR latch turn on only once o1 or o2 has
fallen by about their threshold, 0.8 V there, and the pair's current is
lowest where the trim puts its gates 60 mV below vref. A 24 um pair
brought it to about 400 ps but doubled the settled shift of gt. The row
stands in the pending list with the attempts made (design failure note on
the cold decision of the drawn sampler). Codes 0 and 64 meet the row at
every corner since the pad nfets were widened, no trim step reverses, the
trim steps and ranges are met everywhere, and no settled decision goes the
wrong way. The mid-code offset of 7 to 22 mV is the settled shift of gt,
which the calibration takes up.

5. Lane
=======

The lane deck ``benches/lane/lane.sp`` holds one data lane and the
forwarded-clock lane at the slice level, with every block on the kit's
transistors. The four TX phases, the two resets, vref (vdd/2 through
500 ohm), cal and the trim codes come from bench sources through source
resistors with real edges. The TX logic is modelled by an XSPICE state
machine clocked by the transistor clk250, whose outputs leave after the
launch delay of a clock tree, a dfxtp_1 and an output buffer read from the
kit's sky130_fd_sc_hd Liberty of the corner, through 1 kohm each. The slow
corner uses the ss_100C_1v60 file, the nearest slow file that the kit
ships, and the fast corner the ff_n40C_1v95 file. Both aggressors carry
their own PRBS9 through 50 ohm with 100 ps edges. The bench DLL makes the
twelve phases from the rx_clkrx output by lossless delay lines of k*T/12,
as the specification places it in the bench, and drives each rx_clkbuf
through 100 ohm. Every block group has its own supply for the energy
figure, and the whole forwarded-clock path and both slice dividers count
against the one lane.

The four TX phases and both aggressors are B-sources that follow the
waveforms of a PULSE (50 ps edges, 0.95 ns high, 2 ns period) and of a PWL
with 100 ps edges. A PULSE or PWL corner would be a breakpoint, at which
ngspice restarts the whole lane at first order and a tenth of its time
step. The deck runs 244 UI. Its timeline is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time or TX word
     - Event
   * - 0 ns
     - TX phases start, tx rstb low
   * - 1 ns
     - tx rstb released
   * - words 0 to 3
     - PRBS7 from seed 7F, a preamble while the receiver starts
   * - words 4 to 9
     - the alignment word 16'h0F35 three times, bit 0 first
   * - words 10 on
     - PRBS7 from seed 55 to the end, the checked part
   * - 12 ns
     - rx rstb released
   * - 122 ns
     - end of the run, ten aligned RX words after the first alignment word

The channel is the padded trace, with 200 fF of pad and ESD capacitance at
each end of every line. Earlier lane runs used the bare trace, which left
the pads out of the lane figures, and this is corrected here.

Before the transient, the bench script ``benches/lane/lane.py`` runs the
block simulations of the model at the run's corner, builds the model, writes
the taps of the lane's own natural skew (the nominal sampler's offset on all
twelve samplers, the decision noise alone, because the transistor lane has
neither noise nor jitter) and trains the slice RTL on them in Verilator. The
pick and the twelve trim codes that the RTL found for the lane are applied to
the transistor lane. After the transient the script captures d0 to d23 at
every rising rx clk250 edge and hands the sample lines to the RX logic in
Icarus (``benches/lane/lane_rx_tb.sv``) with that pick loaded, so the logic
skips LOCK, aligns on the alignment word and checks PRBS7. The script then
compares the logic's output words with the bits sent, independently of the
logic's own checker, and folds the model's waveform on the same bits with
the same aggressor patterns for the model eye.

The figures are defined as follows. The eye is folded at one UI at the
sampler input (the RX pad against vref) over the PRBS parts, and the UI of
the fold is centred between the crossings. The eye height is the tallest
opening at any phase of that UI, the lowest one less the highest zero at
the same phase, and in this channel that phase lies late in the UI, after
the centre between the crossings. The phase pick places the deciding
sampler near that centre, where the opening is smaller than the eye height
given here. The eye width is the share of the UI in which every one lies
above vref and every zero below it. The gate eye is the same fold and rule
on sampler 0's comparator gate against its vref gate, behind the series
calibration gate, where the decision is made. The model eye error is the
difference of the model's eye height and the transistor eye height on the
same bits, over the transistor eye height. The energy is the supply energy
of every group over one PRBS7 period (127 UI) of the checked part, divided
by 127. The latency runs from the start of a bit's UI at the RX pad to the
rx clk250 edge that loads its word into the aligner's output register, for
the worst bit of each word and the worst word, on one lane at the word
rotation on which the run aligns. The word reaches ``rx_data`` later, by
the registered word tick and the ``rx_data`` register, by one more word of
deskew on a lane that is early against the latest lane, and by up to 15 UI
more at a non-zero word rotation, none of which the latency holds. The pad
peak and trough are the extremes of the RX pad over the whole PRBS run.

The results of the lane bench are given below. They come from the
schematic with estimated wire loads, through ``signoff sim`` of the bench
``lane`` on commits 4302a08 (tt_025C_1v80), 2b4adf1 (ss_125C_1v71) and
ab93569 (ff_n40C_1v89), which carry the same design. Every figure is a
transient figure with devices that are silent in transient, and the bit
counts prove no error rate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Bits simulated
     - 244
     - 244
     - 244
   * - Bits compared after alignment, and bit errors
     - 160, 0
     - 160, 0
     - 160, 0
   * - PRBS7 bits checked by the RX logic
     - 112
     - 96
     - 112
   * - Pick found on the model and loaded, pick at the end
     - 2, 1
     - 1, 0
     - -1, -1
   * - Trim codes found on the model
     - 31
     - 31
     - 31
   * - Eye height at the sampler input, tallest phase, mV
     - 1580
     - 1416
     - 1698
   * - Eye width at the sampler input, UI
     - 0.94
     - 0.89
     - 0.94
   * - Model eye height on the same bits, mV
     - 1522
     - 1365
     - 1657
   * - Model eye error against the transistor eye, %
     - 3.7
     - 3.7
     - 2.4
   * - Eye at sampler 0's gate, mV and UI
     - 1447, 0.94
     - 1286, 0.87
     - 1632, 0.92
   * - Model eye at the gate, mV, and its error, %
     - 1389, 4.0
     - 1163, 9.5
     - 1620, 0.7
   * - Latency, pad to the aligner's output register, ns
     - 20.98
     - 21.15
     - 20.86
   * - Energy, pJ/bit
     - 9.96
     - 9.09
     - 10.94
   * - d-bus setup and hold margin, ns
     - 1.92, 2.06
     - 1.91, 2.07
     - 1.95, 2.03
   * - vref ripple, peak to peak, mV
     - 2.23
     - 1.67
     - 2.89
   * - Receive pad peak and trough, V
     - 1.889, -0.106
     - 1.791, -0.105
     - 1.987, -0.108
   * - TX launch delay from Liberty, ns
     - 1.345
     - 2.443
     - 0.905
   * - Lane bench CPU time, s
     - 810
     - 660
     - 1316

The lane's eye fell from 1753/1623/1812 mV on commit 8483e6a to the figures
above, because the sampler's new calibration path raised the load at the
end of every line to about 850 fF.

When the sampler's estimated wire loads left its schematic (the layout
now holds its wiring), the clean-clone CI run of commit 6c7d2a4 gave the
lane eyes of 1588, 1434 and 1700 mV with 0.94, 0.90 and 0.93 UI, energy of
9.93, 9.06 and 10.90 pJ/bit, model agreement of 3.9, 4.4 and 2.4 % and vref
ripple of 2.27, 1.72 and 2.97 mV at the three corners, with 0 errors of
160 bits at each. The vref ripple at the fast corner, 2.97 mV against its
3 mV row, is the smallest margin of the lane.

With the drawn sampler (split tie, 12 um pad nfets) placed back at all
twelve positions, the lane gave the figures below (``signoff sim`` of the
bench lane on the working tree of this layout, one corner per run,
extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Bits compared after alignment, and bit errors
     - 160, 0
     - 160, 0
     - 160, 0
   * - Pick found on the model, trim codes found on the model
     - -1, 65
     - 1, 62 to 63
     - -1, 70
   * - Eye height (tallest phase) and width at the sampler input
     - 1473 mV, 0.93 UI
     - 1280 mV, 0.85 UI
     - 1629 mV, 0.93 UI
   * - Eye at sampler 0's gate
     - 1411 mV, 0.89 UI
     - 1117 mV, 0.82 UI
     - 1603 mV, 0.91 UI
   * - Model eye error against the transistor eye, %
     - 2.6
     - 1.5
     - 2.6
   * - Latency, pad to the aligner's output register, ns
     - 20.98
     - 21.14
     - 20.85
   * - Energy, pJ/bit (of which the twelve samplers)
     - 8.62 (0.87)
     - 7.89 (0.79)
     - 9.47 (0.98)
   * - vref ripple, peak to peak, mV (at most 3)
     - 2.40
     - 1.93
     - 2.82
   * - Receive pad peak and trough, V
     - 1.882, -0.092
     - 1.781, -0.086
     - 1.979, -0.096
   * - Lane bench CPU time, s
     - 1,556
     - 1,388
     - 3,471

The split tie brought the vref ripple from 8.10 and 6.44 mV at tt and ss
with the single tie to the figures above. The 12 um pad nfets raise each
sampler's input capacitance from 80 to 97 fF at the typical corner
(Section 4.3), about 200 fF more on each pad, and the eyes sit 70 to
80 mV below those of the single tie's layout. The model finds the
trim codes from its own sampler deck, which reads the second decision
after the operating point, so the codes do not hold the settled shift of
gt (Section 4.2), and the lane's samplers sit about 15 mV from their
settled thresholds, against eyes of 1.2 V and more.

The pad overshoots the 1.95 V to which the kit's documentation holds the
1.8 V devices (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS
FET and 1.8V PMOS FET, operating voltages where the SPICE models are valid)
at the fast corner, 1.979 V in the lane above, and the row pad_peak stands
in the pending list.

The pad_overshoot block deck drives the victim and both neighbours with the
driver through the channel ladder and its pads, with the lane's far-end
loads, and holds the pad in about 20 s per corner. With every line ending in
850 fF it reads 1.898 V, 1.801 V and 1.996 V at the three corners (signoff
sim of commit 2934a10, schematic), close to the lane's 1.889 V, 1.791 V and
1.987 V. With the earlier 270 fF load of the victim and 150 fF of each
neighbour it read 1.972 V, 1.864 V and 2.079 V, and the excursion figures
that follow are from that load. Almost all of the excursion comes from the
neighbours. When both rise on a settled high victim the pad rises 172 mV
above the supply at the typical corner and 189 mV at the fast corner.
The victim's own edges give 5 to 7 mV of overshoot, and the output stage
adds a kick of about 33 mV ahead of each falling edge. The neighbours' edges
reflect at their open far ends and couple backward onto the victim, which is
open at the same end, so the pulse follows the neighbours' swing and edge
and the victim's driver changes it only a little. Within the driver's rows
the pad cannot be brought below about 2.03 V at the fast corner, and the
three driver attempts are recorded in the design failure note on the pad
overshoot. The rows pad_peak and pad_overshoot_peak therefore stay in the
pending list. On a ladder with a quarter of the present mutual terms (a
private what-if, not the committed channel) the deck reads 1.952 V at the
fast corner, and 1.941 V with a smaller pull-up turn-off device as well.
The vref ripple in the lane meets its 3 mV row at every corner
with rx_vrefcap at ten 18 by 18 um MIM plates. In the lane at the typical
corner, before that change, vref stepped by +2.15 mV at each rising pad
edge and -1.87 mV at each falling one, about 5 fC per pad edge coupled
through the twelve samplers. The earlier gap to the sampler ripple deck
came mainly from the samplers' start-up, which the deck's window held until
it was moved to 12 ns (Section 4.2).

The lane bench takes 660 to 1,316 CPU-seconds per corner in the runs above,
against an aim of 12 CPU-minutes. The aim is met at the slow corner and
missed at the typical and fast ones. About 3.5 CPU-minutes of each run go to
expanding the kit's subcircuits, the block simulations and the Verilator
build of the training bench. The attempts to cut it are recorded in the
design failure note on the lane's CPU time.

The energy splits over the block groups as given below (typical corner,
the clean-clone CI run of commit 998341e, schematic). The samplers and their
phase buffers grew with the 6-bit trim, whose legs raised each sampler's
clock load from 33 to 59 fF, and the driver with the 850 fF at the end of
each line.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Group
     - Data lane
     - Clock lane
   * - Serialiser and mux
     - 0.218
     - 0.185
   * - Driver
     - 2.472
     - 1.856
   * - TX phase buffers
     - 0.223
     - 0.223
   * - Sampling phase buffers, rx_clkrx
     - 1.312
     - 0.080
   * - Samplers
     - 2.724
     -
   * - Demultiplexer
     - 0.299
     -
   * - Slice dividers and their buffers, TX and RX
     - 0.193, 0.179
     -
   * - Total
     - 9.96
     -

The eye of the typical run is shown below. It is made by
``scripts/plot_eye.py`` from the waveform of the typical-corner run of the
table above (commit 4302a08).

.. image:: eye_typical.png

6. Statistical model
====================

6.1 Equations
-------------

The model in ``toulane/model.py`` is built at each corner from four short
block simulations (``toulane/blocks.py`` with the decks in
``benches/model/``) and the channel's per-unit-length parameters. Each lane
is driven by an open-circuit source with levels 0 and VDD, bits of one UI
and linear edges. The ramp time is fitted so that the driver deck's 20-80 %
pad edge into 50 ohm and 200 fF is reproduced. The source sits behind
Z_d(f), the mean of the pull-up and pull-down output impedance at mid-rail
from an AC run of the driver.

The chain matrix of each lane is the source impedance, the 200 fF pads, the
coupled line and the pads again. The far-end voltages are
V_far = (A + B Y_L)^-1 V_s, with the receiver load
Y_L = 12 Y_s(f) + j w 30 fF, where Y_s is the sampler's input admittance
(the mean of precharge and evaluation) and 30 fF is the estimated wire. The
voltage at the comparator's gate is H_g(f) V_pad, with H_g the AC transfer
of the series calibration gate.

The decision at clock time t weighs the gate voltage through a Gaussian
aperture of centre mu and width sigma_a, so the decision transfer is
D(f) = H_g V_pad exp(j 2 pi f mu) exp(-2 pi^2 sigma_a^2 f^2). The aperture
is fitted to the input step times that flip the decision at 20, 50 and
80 %. The decision noise is the integral of the gate noise density S_g(f)
from ``.noise`` (without KLU) under the aperture,
sigma_n^2 = integral of S_g(f) exp(-(2 pi f sigma_a)^2) df.

For a clock phase t the interference X is the sum of +-d(t - kUI) over the
other victim bits and of the two crosstalk responses over all aggressor
bits, plus N(0, sigma_n^2). The error rate of a threshold y is

  BER(t, y) = 1/2 [P(X < y - d(t)) + P(X > y + d(t))]

Jitter of 5 ps rms at the TX and 5 ps rms in the clock path (7.1 ps in all)
is folded over phase as a Gaussian. The eye height is twice the smaller of
the top and bottom openings at BER 1e-12, less one trim step for the
residual offset after trim, and the reported height is the worst within
UI/6 of the eye centre, so a pick up to UI/6 off centre and one step of
hunting are carried. The eye width is read at BER 1e-12 with the threshold
half a trim step either side of vref. Every BER figure is an estimate with
this noise and jitter.

The natural position of sampler 0 is the forwarded clock's pad crossing
plus the rx_clkrx delay, the bench DLL's delay and the rx_clkbuf delay,
taken modulo 4 UI, because the forwarded clock rises at the start of every
bit 4j+2. The taps written for the logic are
h_r(j) = d((j - D) UI + r UI/3 + skew) for the three sample phases r, with
the noise sigma of the decision and of the jitter on the rms data slope.
The assumptions are listed below.

* The linear model is taken at mid-rail.
* Untrimmed offsets are drawn with a sigma of 9 mV (the plan's first-cut
  figure, fixed seed 17), plus the nominal sampler's own offset.
* The comparator's regeneration noise is not included, because a DC
  ``.noise`` with the clock high sits in the regenerated state and gave a
  meaningless 34 mV.
* The demultiplexer's load on phases 3 and 9 (0.6 ps at the typical
  corner) is ignored.

6.2 Figures
-----------

The block figures and model results of bench ``model`` are given below.
They come from ``signoff sim`` runs of that bench on the schematic on commit
fc3a103 at the slow and fast corners and on commit 21244a9 at the typical
corner, which carry the same design, and the CI run replaces them in
``build/signoff/toulane/spec/values.csv``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Driver resistance, small-signal, ohm
     - 54.1
     - 62.9
     - 45.7
   * - Source ramp, 0-100 %, ps
     - 59.6
     - 72.7
     - 45.6
   * - Sampler input capacitance, fF
     - 65.9
     - 70.8
     - 62.0
   * - Calibration path time constant, ps
     - 102.3
     - 129.4
     - 50.6
   * - Aperture centre and sigma after the clock buffer, ps
     - 113.7, 0.5
     - 175.9, 42.6
     - 58.2, 10.9
   * - Aperture fit misfit, ps
     - 11.8
     - 10.6
     - 4.7
   * - Decision noise, uV rms
     - 766
     - 646
     - 554
   * - Natural skew of sampler 0, UI
     - 2.568
     - 2.698
     - 2.472
   * - Pulse peak and crosstalk peak at the decision, mV
     - 815, 20
     - 709, 17
     - 910, 24
   * - Statistical eye height at 1e-12, mV
     - 693
     - 536
     - 919
   * - Statistical eye width at 1e-12, UI
     - 0.74
     - 0.71
     - 0.78
   * - BER estimate at the nominal pick
     - below 1e-30
     - below 1e-30
     - below 1e-30
   * - Training: worst word clocks, bit errors, reach
     - 287, 0, 2 UI
     - 287, 0, 2 UI
     - 287, 0, 2 UI
   * - Bench CPU time, of which block decks, s
     - 99, 41
     - 169, 55
     - 133, 60

At the typical corner the aperture fit reaches its lower bound of 0.5 ps
with a misfit of 11.8 ps, because the step lags of the comparator spread
less than the 102 ps calibration-path pole alone would give. The model then
carries the pole with almost no Gaussian part. Its eye agrees with the
transistor eye within 3.7 % at that corner (Section 5), so the fit was left
as it is, and the misfit is printed at every corner. Without the sampler's
estimated wire loads, the clean-clone CI run of commit 6c7d2a4 gave
statistical eyes of 720, 549 and 919 mV and 0.75, 0.71 and 0.78 UI at the
three corners (estimates with 5 ps rms TX and 5 ps rms clock jitter).

The training sweep covers 193 static skews from -2 to +2 UI about the
natural position in steps of UI/48, on seventeen lanes in twelve taps
files, and checks 1,228,800 bits per corner after training. The bathtub of
the slow corner is shown below. It is made by ``scripts/plot_bathtub.py``
from the block folder of the slow-corner run above (commit fc3a103).

.. image:: bathtub.png

7. Slice logic
==============

7.1 Modules
-----------

The slice logic is synthesisable SystemVerilog in ``rtl/``. It contains
seventeen TX lanes and seventeen RX lanes (sixteen data lanes and the
spare), the training sequencer, the sideband and the APB3 register block.
The data paths run on tx_clk250 and rx_clk250 from the transistor dividers,
with the 125 MHz word rate as an enable. The registers and every time-out
run on pclk, so APB accesses complete and training ends with a report when
the forwarded clock is missing. Every crossing between clocks is a two-flop
synchroniser or a toggle handshake. Every output is 0 or 1 after reset, and
the trim codes reset to the mid code 64. Word-rate logic is pipelined where
one rx_clk250 period is too short. The PRBS checker totals a word's errors
over five register stages, and the deskew takes its delays three cycles
after the load. The vote of a lane's phase-detecting cells is the one
exception, because its counts from up_q and down_q to upf and downf form a
two-cycle path, which the timing constraints must declare as a multicycle
path. The modules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Module
     - Function
   * - toulane_rx_lane
     - 2:1 stage to 48 samples per word, window over samples -4 to 47,
       sixteen phase-detecting cells, vote and four-vote loop filter
   * - toulane_pick
     - edge histogram over eight words, pick range and clamp, loaded pick
   * - toulane_align
     - word alignment on 16'h0F35, whose sixteen rotations are distinct
   * - toulane_prbs
     - parallel PRBS7 generator and self-seeding checker with 20-bit
       saturating counts of errors and bits
   * - toulane_tx_lane
     - idle word, PRBS7 from seed 7'h7F, the alignment word or the user
       word, as two bytes with d0 first, one generator for all lanes
   * - toulane_trim
     - successive approximation of the twelve 7-bit trim codes of a lane
       with cal asserted, one sequencer and twelve counts of 16 decisions
       per step, final count reported
   * - toulane_train
     - CAL, LOCK, ALIGN, CHECK, REPAIR, CHECK again and ACTIVE, with
       time-outs, per-lane flags and masking
   * - toulane_sideband
     - requests to the partner TX, one toggle each, accepting only an
       acknowledge edge that follows the toggle
   * - toulane_sideband_tx
     - applies the partner's request and answers with its own toggle
   * - toulane_repair
     - shifts logical lanes from the failed index up by one toward the
       spare, on TX and RX
   * - toulane_deskew
     - unwraps lane rotations against the first usable lane and delays
       each lane by up to one word to the latest word
   * - toulane_regs
     - APB3 registers, with handshake access to lane registers and trim
       codes
   * - toulane_sync
     - two-flop synchroniser
   * - toulane_top
     - the slice

The pick is an offset p from the centre sample of each bit, and bit b of a
word uses sample 3b-1+p. LOCK sets p in -1 to 1 opposite the busiest pair
of adjacent sample phases, and may re-frame across a bit boundary. From
ALIGN on, tracking moves p within -2 to 2 without re-framing, and only a
vote pointing further out at -2 or 2 counts against the clamp. Sixteen such
votes in a row set a sticky flag and return the lane to LOCK. A loaded pick
(register override, or the lane bench) takes effect at once as a settled,
clamped pick. A phase-detecting cell votes UP when the sample before the
pick differs from the pick and the sample after it, and DOWN in the mirror
case, which is this design's reading of the phase-detecting cells of the
digital PLL in the low-EMI digital video interface (IEEE JSSC, May 1998,
Section IV.B).

7.2 Training
------------

The training states are listed below. Each sideband request has its own
acknowledge time-out (TIMEOUT_ACK, 256 pclk cycles), and a state's time-out
starts at its acknowledge.

.. list-table::
   :header-rows: 1
   :widths: 12 6 14 30 18 20

   * - State
     - Code
     - TX pattern
     - Ends when
     - Time-out
     - Lane flagged when
   * - CAL
     - 1
     - idle
     - every lane's search is done
     - TIMEOUT_CAL, 1024 pclk
     - search failed or not done
   * - LOCK
     - 2
     - PRBS7
     - every unmasked lane is locked, has shown a transition and has
       settled for LOCK_WORDS (32) words
     - TIMEOUT_LOCK, 1024 pclk
     - not locked
   * - ALIGN
     - 3
     - alignment word
     - every unmasked lane is aligned
     - TIMEOUT_ALIGN, 1024 pclk
     - not aligned
   * - CHECK
     - 4
     - PRBS7
     - SETTLE_WORDS (8) words dropped and CHECK_WORDS (64) checked
     - TIMEOUT_CHECK, 1024 pclk
     - PRBS errors or no word checked
   * - REPAIR
     - 5
     - PRBS7, repair at the flagged index
     - acknowledge
     - TIMEOUT_ACK
     - none
   * - CHECK again
     - 6
     - PRBS7, repaired
     - as CHECK
     - TIMEOUT_CHECK
     - any error fails the slice
   * - ACTIVE
     - 7
     - user data
     -
     -
     -
   * - FAILED
     - 8
     - unchanged
     - a new start
     -
     -

A flagged lane is masked, and the remaining lanes finish training. After
CHECK, one flagged data lane is repaired onto the spare. A flagged spare
disables repair and sets STATUS[16]. The slice fails in the current state
when two data lanes, or a data lane and the spare, are flagged. A missing
rx_clk250 (63 pclk cycles without a ping echo) fails CAL and sets
STATUS[17].

A lane's phase pick is set from a histogram of edges over eight words that
carry at least one transition. Words without a transition are not counted,
so a lane whose partner driver is still silent when LOCK starts stays
unlocked until its own crossings have been seen, and it never reports a
lock on the empty histogram's pick 0.

A trim search fails a sampler only when it ends on code 0 with more than 8
ones in 16, or on code 127 with fewer than 8. The final count is reported in
TRIM_COUNT and not judged. Lane deskew is correct while every lane lies
within 7 UI of the reference lane, against at most 4 UI between lanes that
the 2 UI skew limit allows.

7.3 Ports
---------

The ports of toulane_top are listed below. Lane l of a bus of W bits per
lane is ``bus[W*l +: W]``, and sampler k of lane l has its trim code at
``trim[7*(12*l+k) +: 7]``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 12 12 34

   * - Port
     - Dir
     - Width
     - Clock
     - Function
   * - rst_n
     - in
     - 1
     - async
     - slice reset, released by two flops in each clock domain
   * - pclk, paddr, psel, penable, pwrite, pwdata
     - in
     - 1, 12, 1, 1, 1, 32
     - pclk
     - APB3
   * - prdata, pready, pslverr
     - out
     - 32, 1, 1
     - pclk
     - APB3
   * - train_start
     - in
     - 1
     - pclk
     - a rising edge starts training
   * - tx_clk250, tx_data
     - in
     - 1, 16x16
     - tx_clk250
     - user words of the logical lanes, bit 0 sent first
   * - tx_ready
     - out
     - 1
     - tx_clk250
     - tx_data is taken on this edge, every second cycle
   * - tx_word
     - out
     - 17x8
     - tx_clk250
     - d0..d7 of each physical lane toward tx_ser2
   * - rx_clk250, rx_samples
     - in
     - 1, 17x24
     - rx_clk250
     - d0..d23 of each lane's rx_demux
   * - cal, trim
     - out
     - 17, 17x12x7
     - rx_clk250
     - toward the samplers
   * - rx_data, rx_valid
     - out
     - 16x16, 1
     - rx_clk250
     - words of the logical lanes, one valid cycle per word in ACTIVE
   * - sb_req_pattern, sb_req_repair, sb_req_index, sb_req_toggle
     - out
     - 2, 1, 4, 1
     - pclk
     - request to the partner TX
   * - sb_req_ack
     - in
     - 1
     - async
     - the partner's acknowledge toggle
   * - sb_tx_pattern, sb_tx_repair, sb_tx_index, sb_tx_toggle
     - in
     - 2, 1, 4, 1
     - async
     - the partner's request to this TX
   * - sb_tx_ack
     - out
     - 1
     - tx_clk250
     - acknowledge toggle of this TX
   * - train_state, fail_state
     - out
     - 4, 4
     - pclk
     - state codes of Section 7.2
   * - train_active, train_failed, lane_fail
     - out
     - 1, 1, 17
     - pclk
     - status

The sideband pattern codes are 0 idle, 1 PRBS7, 2 alignment word and 3
user data. Two slices A and B are wired A.sb_req_* to B.sb_tx_*,
B.sb_tx_ack to A.sb_req_ack, and the same the other way.

7.4 Registers
-------------

The registers are listed below. Addresses from 0x800 are read on rx_clk250
through a handshake, and with rx_clk250 missing such a read ends after 64
pclk cycles with pslverr and data 0. A settings write waits until both lane
clocks have taken the previous settings, and with a lane clock missing it
ends after 64 pclk cycles with pslverr while the register still takes the
value. Unmapped addresses give pslverr. Lane l runs from 0 to 16.

The trim codes are held only in the code registers of each lane's search,
which drive the samplers. A TRIM_SET write carries its lane, its group of
four codes and the codes to rx_clk250 with the settings toggle, and the
lane takes them at once unless its search is running. The codes then drive
the samplers until the next search of that lane. A lane whose TRIM_OVERRIDE
bit is set skips the search in CAL and keeps them. The write also clears
the lane's trim fail bits, and it is lost when another write follows before
a missing rx_clk250 returns. A TRIM_SET read is made through the handshake
and returns the codes in use, as TRIM_CODE at the same lane and group does.

.. list-table::
   :header-rows: 1
   :widths: 16 16 48 8 12

   * - Address
     - Name
     - Fields
     - Access
     - Reset
   * - 0x000
     - CTRL
     - [0] start (reads 0), [1] tx_force, [3:2] tx_pattern
     - RW
     - 0
   * - 0x004
     - STATUS
     - [3:0] state, [7:4] fail_state, [8] active, [9] failed,
       [10] ack_timeout, [16] repair_disabled, [17] rx_clock_missing
     - RO
     - 0
   * - 0x008
     - FLAGS_CAL
     - [16:0] lanes flagged in CAL
     - RO
     - 0
   * - 0x00C
     - FLAGS_LOCK
     - [16:0] lanes flagged in LOCK
     - RO
     - 0
   * - 0x010
     - FLAGS_ALIGN
     - [16:0] lanes flagged in ALIGN
     - RO
     - 0
   * - 0x014
     - FLAGS_CHECK
     - [16:0] lanes flagged in either CHECK
     - RO
     - 0
   * - 0x018
     - LANE_MAP
     - [16:0] mask, [20] repair enable, [27:24] repair index
     - RO
     - 0
   * - 0x020
     - TIMEOUT_ACK
     - [15:0] pclk cycles
     - RW
     - 256
   * - 0x024 to 0x030
     - TIMEOUT_CAL, _LOCK, _ALIGN, _CHECK
     - [15:0] pclk cycles
     - RW
     - 1024
   * - 0x034
     - LOCK_WORDS
     - [15:0] word clocks
     - RW
     - 32
   * - 0x038
     - CHECK_WORDS
     - [15:0] word clocks
     - RW
     - 64
   * - 0x03C
     - SETTLE_WORDS
     - [15:0] word clocks
     - RW
     - 8
   * - 0x040
     - TRIM_SETTLE
     - [7:0] rx_clk250 lines dropped after each code change, 64 ns at
       the default, where the trim voltage's 9 ns time constant leaves
       under 0.1 mV of a 30 mV step
     - RW
     - 16
   * - 0x044
     - TRIM_OVERRIDE
     - [16:0] lane skips the search and keeps its codes
     - RW
     - 0
   * - 0x048
     - PICK_OVERRIDE
     - [16:0] lane holds PICK_SET
     - RW
     - 0
   * - 0x100 + 4l
     - PICK_SET
     - [2:0] signed pick, -2 to 2
     - RW
     - 0
   * - 0x400 + 16l + 4j
     - TRIM_SET
     - code of sampler 4j+i in [8i+6:8i], j = 0 to 2, read as TRIM_CODE
     - RW
     - 64
   * - 0x800 + 4l
     - LANE_STATUS
     - [2:0] pick, [3] locked, [4] tracking, [5] sticky, [6] aligned,
       [10:7] rotation, [12:11] word delay (0 or 1), [13] trim done,
       [14] lock done, [15] check bad, [27:16] trim fail per sampler
     - RO
     - 0
   * - 0x880 + 4l
     - ERRORS
     - [19:0] PRBS7 bit errors of the last check, held at 2^20-1
     - RO
     - 0
   * - 0x900 + 4l
     - BITS
     - [19:0] bits checked in the last check, held at 1048560 (65535
       words)
     - RO
     - 0
   * - 0xA00 + 16l + 4j
     - TRIM_CODE
     - code in use of sampler 4j+i in [8i+6:8i]
     - RO
     - 64
   * - 0xC00 + 16l + 4j
     - TRIM_COUNT
     - final count of sampler 4j+i in [8i+4:8i]
     - RO
     - 0

7.5 Implementation
------------------

The logic is synthesised flat for sky130_fd_sc_hd. The table below gives
each module's cells, flip-flops and area from Yosys (``read_slang`` with the
hierarchy kept, ``synth``, ``abc`` and ``stat`` against the typical Liberty)
on the working tree of the change that resized the logic, before and after
that change. The hierarchy is kept only to count, so constants at instance
ports are not propagated, and each PRBS instance still carries its unused
half (a generator in each checker and a checker in the TX generator).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Module
     - Before: instances, cells, flip-flops, area (um2)
     - After: instances, cells, flip-flops, area (um2)
   * - toulane_align
     - 17, 7,888, 748, 68,366
     - 17, 6,103, 680, 55,409
   * - toulane_deskew
     - 1, 1,829, 567, 25,977
     - 1, 1,350, 338, 17,273
   * - toulane_pick
     - 17, 8,245, 748, 76,811
     - 17, 8,432, 748, 75,726
   * - toulane_prbs
     - 34, 18,838, 3,128, 179,737
     - 18, 10,530, 1,944, 98,736
   * - toulane_regs
     - 1, 15,401, 1,720, 114,514
     - 1, 1,177, 328, 14,670
   * - toulane_repair
     - 2, 2,022, 0, 13,377
     - 2, 2,022, 0, 13,384
   * - toulane_rx_lane
     - 17, 14,146, 2,397, 136,964
     - 17, 13,413, 2,023, 124,936
   * - toulane_sideband and sideband_tx
     - 2, 185, 47, 2,090
     - 2, 181, 47, 2,038
   * - toulane_sync
     - 15, 254, 254, 6,351
     - 15, 254, 254, 6,351
   * - toulane_top, own logic
     - 1, 17,381, 588, 119,445
     - 1, 6,622, 659, 56,141
   * - toulane_train
     - 1, 746, 134, 7,167
     - 1, 767, 134, 7,220
   * - toulane_trim
     - 17, 19,525, 3,026, 175,557
     - 17, 20,643, 2,839, 168,007
   * - toulane_tx_lane
     - 17, 1,360, 323, 14,187
     - 1, 862, 275, 12,521
   * - Total
     - 107,820 cells, 13,680 flip-flops, 940,543 um2
     - 72,356 cells, 10,269 flip-flops, 652,413 um2

Flat, the same synthesis gives 68,537 cells and 9,731 flip-flops
(607,040 um2). The trim staging of the register block was removed, since a
TRIM_SET write now goes through the settings toggle into the lane's own
code registers. The PRBS counts are 20 bits and saturate, and the error
count is pipelined. One PRBS generator serves the seventeen TX lanes, and
the deskew's second delay line, which lanes one word apart never use, was
removed. The trim search keeps one sequencer per lane with twelve
tallies, because calibrating the samplers in turn would take CAL from 96
to 1,152 word clocks against the training limit of 1,000.

The logic is taken through the kit's stock OpenROAD flow by ``make flow``
(``flow/run.sh`` with ``flow/config.mk``, ``flow/constraint.sdc`` and the
pin regions of ``flow/pins.tcl``), on four threads. The slow Liberty is
ss_100C_1v60, 110 mV below the lowest supply of 1.71 V, because the library
has no file at 125 C, and the fast one ff_n40C_1v95. The SDC gives pclk
(20 ns), tx_clk250 and rx_clk250 (4 ns) as asynchronous groups, the
rx_demux and tx_ser2 windows as port delays, and a derate of 5 % early
and late. Bench ``benches/flow/flow.py`` reads the routed design's
violations and each corner's worst slack with one Liberty loaded.

The logic does not close yet, so the flow's rows stand in the pending list
and the bench is not part of CI. In the flow's own run on the working tree
of this change, synthesis took 3.6 minutes (95,295 cells, 0.654 mm2 of
cell area), floorplan and placement 10 minutes, and the worst setup slack
after placement was -11.3 ns at the slow corner (design failure note on the
logic in the stock flow).

8. Logic verification
=====================

The unit testbenches in ``tests/rtl/`` run in Icarus from
``tests/test_rtl.py``. The slice logic is verified in a self-checking
testbench (bench ``logic``) that loops toulane_top back through a model of
the channel (``benches/logic/model_channel.sv``). Every sample of the
seventeen lanes is computed from a taps file written by the model at the
typical corner, decided against the sampler's offset less its current trim
with seeded Gaussian noise, and reaches the logic five rx_clk250 edges
after its TX word. The sideband request and acknowledge are looped back
through transport delays with per-bit skew from a fixed seed. This bench
runs in Verilator, because the model channel took about 36 ms per line in
Icarus and one training there cost about 20 CPU-seconds. The reset test
(``benches/logic/reset_tb.sv``) runs in Icarus and fails on any output bit
at X or Z.

The results of bench ``logic`` are given below, from a run of
``benches/logic/logic.py`` on the working tree of the change that resized
the logic for the flow (RTL, no corner).

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Figure
     - Limit
     - Result
   * - Failed checks, 44 cases
     - 0
     - 0
   * - Cases in which calibration cannot succeed
     - at least 1
     - 5
   * - Output bits inspected by the reset test
     - at least 256
     - 1909
   * - Output bits at X or Z after reset
     - 0
     - 0

The cases that the review findings ask for are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Finding
     - Cases
   * - R1
     - offsets across the range at 0, 0.5 and 2 mV noise with no lane
       flagged, and two samplers beyond the range on one lane flagged at
       each noise level, 5 mV past the range ends of the model's trim
   * - calibration
     - one sampler at least 20 mV beyond the end of its trim range on a
       data lane, at each end, flagged in CAL and repaired onto the spare
   * - R6
     - lane 5 dead with the sideband delay at 0, 1, 4, 8, 12, 16 and 20
       word clocks and 0 to 6 ns of per-bit skew, repair index checked and
       user data error-free
   * - R8
     - rx_clk250 stopped: the lane register read ends with pslverr, and
       training fails in CAL after 1,035 pclk cycles with rx_clock_missing
   * - S2, F1
     - a marker word on all lanes with the word start swept over 16 bit
       positions and lanes from -2 to +2 UI, and a slice of 16 lanes after
       a repair, the marker arriving in one word each time
   * - S3, F2
     - lanes 0, 5 and 15 dead in turn and repaired, the spare dead alone
       giving ACTIVE with STATUS[16], lane 5 and the spare dead failing
   * - S4, F3
     - the acknowledge stuck over three starts, each failing in CAL at the
       same time with ack_timeout set
   * - F4
     - picks forced to +2 and -2 through PICK_SET, data error-free
   * - G7
     - a data lane's driver held low for 64 words into LOCK: no lock while
       silent, the same pick at the end of LOCK as after CHECK, and CHECK
       error-free

The pick started on the crossing (R5) is covered by the unit testbench
``pick_tb`` and not by a case of bench ``logic``.

The cell counts of the logic are given in Section 7.5.

The training trace below shows lane 11 of one sweep file of a model run at
the typical corner, at a static skew of +0.708 UI, reaching ACTIVE after
287 word clocks. It is made by ``scripts/plot_training.py``.

.. image:: training_trace.png

9. Crossed corners
==================

The block decks were run once outside CI by ``make corners`` (configuration
``benches/corners/crossed.toml``, results written to
``build/corners/results.md``) at the crossings that the specification's
ranges allow: the slow process at -40 C and 1.71 or 1.89 V, the fast
process at 125 C and 1.71 V, the sf and fs processes at 25 C and 1.80 V
with the resistors and capacitors high and low, and sf and fs at -40 C and
1.71 V. Every figure is from the schematic. The sampler's decision, trim,
hold and ripple decks have since moved to the sampler's own
configuration, which runs them on the extraction at the sf and fs
processes at -40 C and 1.71 V and at both temperature ends of every corner
(Section 4.3), so ``make corners`` no longer runs them. The sampler
figures below are from the 6-bit sampler before that change.

Every row of the TX blocks, rx_clkrx, rx_clkbuf (with its thirty mismatch
seeds), rx_clkdiv and rx_demux is met at the nine crossed corners. The
rx_clkbuf figures at those corners predate its real sampler load and 22 um
pull-up of Section 4.2, and the deck has not been run there since. The TX
clock buffer first missed its duty row at sf, -40 C and 1.71 V (11.4 ps),
because its input stage drove its internal node far more slowly than the
input edge, so process skew and temperature in the output stage became duty
error. The input stage was widened, and the duty error is now at most
4.9 ps over all twelve corners. The slow process at -40 C and 1.71 V gives
the worst driver edge, mux jitter and shortest mux bit, so these rows, the
driver pull-up and the TX clock buffer's duty are held again at -40 C in CI.
The figures below come from those rows in the clean-clone CI run of commit
998341e (schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 24 22 24

   * - Row
     - Limit
     - Figure
     - Corner
   * - driver_edge_cold
     - at most 80 ps
     - 60.4 ps
     - ss_125C_1v71 at -40 C
   * - driver_rout_pu_cold
     - 37.5 to 62.5 ohm
     - 59.3 ohm
     - ss_125C_1v71 at -40 C
   * - clkbuf_dcd_cold
     - at most 10 ps
     - 4.7 ps
     - ss_125C_1v71 at -40 C
   * - mux_min_ui_cold
     - at least 475 ps
     - 485.5 ps
     - ss_125C_1v71 at -40 C
   * - mux_ddj_cold
     - at most 20 ps
     - 14.5 ps
     - ss_125C_1v71 at -40 C

The sampler fails at the slow crossings. The figures below come from the
rx_sampler deck on the 6-bit sampler of the first trim commit, before its
precharge and tail were widened.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Decision, ps (at most 400)
     - Trim range, mV (at least 45)
     - Trim step, mV (at most 3)
     - Reversals (0)
   * - ss, -40 C, 1.71 V
     - 4600, later 600
     - 0
     - no step found
     - 4
   * - sf, -40 C, 1.71 V, rc high
     - 304
     - 30.4
     - 3.95
     - 1
   * - fs, -40 C, 1.71 V, rc high
     - 4824, later 824 to 915
     - 41.5
     - 3.87
     - 0
   * - ff, 125 C, 1.71 V
     - 240
     - 47.4
     - 1.65
     - 0

The mid-code offset of the nominal sampler is -22 mV at ss, -40 C and 1.71 V
and -32 mV at fs, -40 C and 1.71 V. The first decision after the operating
point is slow there, and the trim legs lose range. The slow-cold case is
held in CI by the rows sampler_decision_cold and trim_range_cold, which
stand in the pending list. The sf and fs cases cannot be held by a row,
because a row can change temperature and supply but not process, and they
are listed there too. The sampler hold deck failed at the CI corners and at
the crossed corners on that same commit (2 to 5 flips), which led to the
wider precharge of Section 4.2. rx_sampler_cal and rx_sampler_ripple were
not run at any crossed corner.

The cause at the slow process, -40 C and 1.71 V was found on the sampler of
commit 8483e6a. The series gate between the pad and the comparator is made
of standard devices at mid-rail, and its resistance rises from about 6 kohm
to 61 kohm there (53 kohm at fs, -40 C). The comparator's gates then keep
the kick of the previous decision, 10 to 20 mV apart at the next clock
edge, which appears as -22 mV of offset, clipped trim searches and a
-10 mV input decided high. The standard input pair is also near weak
inversion there, so a correct decision still takes about 620 ps. The
calibration path of commit fea5d86 has the same standard devices and
reaches 47 kohm, and the rx_sampler deck on it gives 630 ps and a trim
range of 0 mV at ss_125C_1v71 held at -40 C. At -40 C and 1.71 V it gives
320 ps, 46.1 mV of range and a largest trim step of 6.6 mV at sf (rc high),
and at fs (rc high) its decision measures find no edge (rx_sampler deck of
``benches/corners/crossed.toml`` by ``signoff sim`` on commit 998341e).

A candidate with low-threshold nfets in the calibration path, a
low-threshold input pair and trim legs whose top devices sit on a
diode-biased node decides within 303 ps there and keeps 52.7 mV of range,
and it meets both at sf and fs at -40 C in a short deck of codes 0, 32 and
63. On the full deck at ss_125C_1v71 its largest trim step is 3.35 mV
against the 3 mV row, because the pair's transconductance falls as the
threshold moves below vref, so it is not in the design. Its attempts are
recorded in the design failure note on the cold decision. A trim range that
does not follow the pair's overdrive, or a seventh trim bit, is the likely
way forward.

10. Verification and run time
=============================

``make test`` builds the sampler layout and runs the pytest suite on four
workers beside ``signoff run`` whole on ``signoff/rx_sampler.toml`` (DRC,
LVS and extraction of the drawn sampler, its block rows on the extraction
at five corners and both temperature ends, and the layout fault) and on
``signoff/toulane.toml``, which runs every bench at the three
corners of the specification. It prints signoff's output, the pending list and then
pytest's output, and a failure of either fails the target. The tests of each
Icarus bench share one worker, so every bench is simulated once. Only its last line, SIGNOFF PASS, is a sign-off. Every
row or part that is not met yet stands in ``signoff/pending`` with its
reason, and CI prints that file.

Four faults are planted as patches that signoff applies to a copy of the
project, each turning its row or check from met to missed. They are listed
below with the runs that showed each one caught. The clean-clone CI run of
commit 998341e caught the first two. The sampler's circuit fault patches
its schematic and its layout script alike and rebuilds the layout, so the
extraction carries the slip; ``signoff sim`` of bench model at the typical
corner on a patched copy showed it caught. The layout fault was caught by
``signoff run signoff/rx_sampler.toml`` on the working tree of this
layout, and the circuit fault by ``signoff sim`` of bench model at the
typical corner on a patched copy of the same tree.

.. list-table::
   :header-rows: 1
   :widths: 26 38 18 18

   * - Fault
     - Slip
     - Row
     - Copy, design
   * - tx_clkdiv_one_sync_flop
     - the second reset synchroniser flop of tx_clkdiv dropped
     - tx_clkdiv_phase_slips
     - 20 slips, 0 (typical)
   * - align_last_rotation
     - the aligner's rotation search never tries rotation 15
     - logic_failures
     - 28 of 43 cases, 0
   * - rx_sampler_trim_bits_swapped
     - trim bits 5 and 6 exchanged at the sampler, in schematic and layout
       alike, so the threshold is not monotonic in the code
     - skew_training_errors
     - no run of twelve trains, 1,228,800 bits counted in error (typical,
       ``signoff sim`` of bench model on the patched copy); 0
   * - rx_sampler_layout_vss_via
     - the via stack joining the vss stripe to the track that holds the
       gates of xsw_p and xref_p left out
     - LVS of rx_sampler
     - no match (port vss lacks two pfet gates); 71 devices and 15
       ports match

The CPU time of the benches, as measured in the ``signoff sim`` runs that
closed them on the shared eight-core machine, is given below. Loaded runs
read higher than quiet ones, and the clean-clone CI run gives its own wall
time at the end of its output.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench
     - CPU s per corner
     - Note
   * - lane
     - 660 to 1,316
     - over the 12 CPU-minute aim at tt and ff, see Section 5
   * - model
     - 112 to 132
     - of which 48 to 51 for the block decks
   * - sampler, mismatch
     - 12 to 14 per seed
     - thirty seeds at each corner
   * - logic
     - about 100
     - one run, no corner, mostly the Verilator build
   * - rx_sampler
     - about 540 to 600
     - run at -40 and 125 C at each of five corners; measured on a 60 ns
       servo, the 120 ns servo was not timed alone
   * - rx_sampler_ripple
     - about 300
     -
   * - rx_sampler_cal
     - 80 to 140
     -
   * - pad_overshoot
     - about 20
     -
   * - rx_sampler_drawn
     - about 20
     - on the extracted sampler
   * - signoff/rx_sampler.toml
     - about 60 minutes of wall time
     - DRC, LVS, extraction, the rx_sampler, hold and ripple decks at ten
       corner and temperature pairs and the layout fault, on four cores of
       the loaded machine
   * - other block decks
     - under 60 each
     - tx_mux4, tx_driver and tx_clkbuf run again at -40 C
   * - pytest suite
     - about 600 in all
     - 225 s of wall time on four workers (385 tests), not per corner

The clean-clone CI run of commit 6c7d2a4 took 1,991 s of wall time on
eight cores, over the 30-minute aim.

The rx_sampler deck took 860 to 990 s a run before a second sampler that
served only its input-load measurement was removed and the threshold search
of each code was narrowed to a 2 mV window from the previous step. Its
thresholds moved by at most 0.09 mV, as the design failure note on the
deck's run time records.

11. Parts not built yet
=======================

The parts and rows below belong to the specification or to the project's
own rows and are listed in the pending list that CI prints, each with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - State
   * - Calibration with PRBS7 on the pad
     - the open pad switch couples inp to gp_in by 1.79 fF, so PRBS7 on
       the pad moves vref by 6.5 to 10.0 mV and the code found by 2 codes
       in the calibration deck (Section 4.2)
   * - Sampler at -40 C and 1.71 V
     - the decision misses 400 ps at code 127 with the slow nfet, 464 ps
       at ss and 461 ps at fs (Section 4.3)
   * - OpenROAD flow
     - the flow script and its bench exist, but the logic reads -11.3 ns
       of setup slack at the slow corner after placement, so the flow rows
       have no figure from CI (Section 7.5)
   * - Trim step beside the final code
     - 3.29 mV at one of 30 seeds at the typical corner, where the
       ladder's most significant step lies; a segmented top of the ladder
       was tried and is not in the design (design failure note on the
       ladder's MSB step)
   * - Histogram's word-boundary pair
     - the pair (-1, 0) across the word boundary never counts, because
       tail_valid stays low whenever a word is valid
   * - Receive pad peak
     - above 1.95 V at the fast corner (Section 5)
   * - Low-EMI driver mode
     - the swing-controlled mode is not designed yet
