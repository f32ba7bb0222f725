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
kit's devices. Sixteen data lanes and the spare exist in the logic. Sections
2 to 6 give the blocks, the lane and the logic of this first lane. Section 7
lists what is not built yet.

2. Blocks and ports
===================

Every block is one subcircuit in ``spice/<block>.spice`` with kit devices,
junction areas and estimated wire loads (capacitors named ``Cw``). The data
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
     - inp vref clk cal trim0..trim4 q qb vdd vss
     - StrongARM, NAND SR latch, 5-bit trim, series calibration gate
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
   * - trim4..trim0
     - offset binary, code 16 is the mid code, code 31 lowers the threshold
   * - cal
     - high opens the series gate between inp and the comparator and ties
       the comparator side to vref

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
three corners of the specification. No block is drawn yet, so no figure
comes from an extracted layout. Each row that the configuration holds is
named in the last column.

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
     - 40.4
     - 49.3
     - 33.2
     - clkbuf_edge, at most 60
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

4.2 Receiver
------------

The sampler is a StrongARM comparator with an 8/0.15 input pair, 2/0.15
latch pairs and a NAND SR latch. The trim is a pair of binary-weighted legs
on the comparator's integration nodes, whose gates sit on a local node fed
from vref through 220 kohm of kit poly and held by 3 pF of nfet gate
capacitance, so the legs' kickback never reaches vref. While cal is high, a
series transmission gate opens between inp and the comparator, and only the
comparator side is tied to vref. The demultiplexer retimes s0 to s5 on ph9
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
   * - Sampler decision for 10 mV, ps
     - 293
     - 396
     - 178
     - sampler_decision, at most 400
   * - Trim range, smaller end, mV
     - 76.6
     - 48.7
     - 67.5
     - trim_range, at least 45
   * - Largest trim step, mV
     - 5.35
     - 3.75
     - 7.64
     - trim_step, at most 3, not met
   * - Output flips while the input moves in precharge, of 10
     - 0
     - 0
     - 0
     - sampler_hold_flips, 0
   * - Sampler input capacitance in evaluation, fF
     - 23.2
     - 23.9
     - 23.0
     -
   * - vref shift with cal high, inp at 0 V, vdd or PRBS7, mV
     - 0.36
     - 0.47
     - 0.36
     - cal_vref_shift, at most 1
   * - Spread of calibration codes over those inputs
     - 0
     - 0
     - 0
     - cal_code_spread, at most 1
   * - vref ripple, twelve samplers on twelve phases, mV
     - 2.38
     - 2.10
     - 2.95
     - vref_ripple, at most 3
   * - Forwarded-clock receiver duty cycle, %
     - 50.6
     - 50.0
     - 50.8
     - clkrx_duty, 40 to 60
   * - Phase buffer delay difference, 12 and 18 fF, ps
     - 2.33
     - 2.88
     - 1.89
     - rx_clkbuf_phase_error, at most 10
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

The sampler rows of this table come from the clean-clone CI run of the
committed design. An earlier ``signoff sim`` of the same deck at the slow
corner gave 49.1 mV and 4.10 mV, so the threshold search of the deck moves
by about one probe step between runs.

The trim step cannot meet 3 mV together with a 45 mV range, because 31
steps give both only at exactly 3.0 mV per step over every corner. The
range is held, and the three trim designs tried are recorded with the row.
The series calibration gate is about 6 kohm at mid-rail, which with the
comparator's gate forms a pole near 1.8 GHz inside the sampler. The lane
figures of Section 5 include it.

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

The deck runs 400 UI. Its timeline is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time or TX word
     - Event
   * - 0 ns
     - TX phases start, tx rstb low
   * - 1 ns
     - tx rstb released
   * - words 0 to 21
     - PRBS7 from seed 7F, 176 bits, for the pick's LOCK
   * - words 22 to 27
     - the alignment word 16'h0F35 three times, bit 0 first
   * - words 28 on
     - PRBS7 from seed 55 to the end, the checked part
   * - 12 ns
     - rx rstb released
   * - 200 ns
     - end of the run

The bench script ``benches/lane/lane.py`` captures d0 to d23 at every
rising rx clk250 edge of the transient and hands the sample lines to the
RX logic in Icarus (``benches/lane/lane_rx_tb.sv``). The logic locks from
its edge histogram, tracks, aligns on the alignment word and checks PRBS7.
The script then compares the logic's output words with the bits sent,
independently of the logic's own checker. In this first lane the pick is
found by the RX logic on the lane's own samples, and every trim code is the
mid code 16. Later work applies the pick and the codes that the logic finds
on the model.

The figures are defined as follows. The eye is taken at the sampler input
(the RX pad against vref) over the PRBS parts, centred between the
crossings. The energy is the supply energy of every group over one PRBS7
period (127 UI) of the checked part, divided by 127. The latency runs from
the start of a bit's UI at the RX pad to the rx clk250 edge that loads its
word into the aligner's output register, for the worst bit of each word
and the worst word. The d-bus margins are the least time from any d
transition to the capture edge and from the edge to the next transition.

The results of the lane bench are given below. They come from the
schematic with estimated wire loads, through ``signoff sim`` of the bench
``lane`` at each corner on the committed design. Every figure is a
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
     - 400
     - 400
     - 400
   * - Bits compared after lock, and bit errors
     - 176, 0
     - 176, 0
     - 176, 0
   * - Eye height at the sampler input, mV
     - 1794
     - 1659
     - 1877
   * - Eye width at the sampler input, UI
     - 0.96
     - 0.92
     - 0.98
   * - Latency, pad to word, ns
     - 20.99
     - 21.16
     - 20.88
   * - Energy, pJ/bit
     - 7.93
     - 7.31
     - 8.57
   * - d-bus setup and hold margin, ns
     - 1.93, 2.05
     - 1.92, 2.07
     - 1.96, 2.03
   * - vref ripple, peak to peak, mV
     - 4.29
     - 3.85
     - 5.32
   * - TX launch delay from Liberty, ns
     - 1.345
     - 2.443
     - 0.905
   * - Lane bench CPU time, s
     - 1096
     - 981
     - 1293

The vref ripple in the lane is above the 3 mV that the eye height budget
allows for kickback, while the sampler's own ripple deck, with twelve
samplers on twelve phases, stays under 3 mV. The difference is not yet
explained, and the row lane_vref_ripple stands in the pending list. Against
the 1.8 V eye at the sampler input it costs no margin.

The energy splits over the block groups as given below (typical corner,
same run).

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
     - 1.837
     - 1.528
   * - TX phase buffers
     - 0.207
     - 0.207
   * - Sampling phase buffers, rx_clkrx
     - 0.974
     - 0.080
   * - Samplers
     - 2.043
     -
   * - Demultiplexer
     - 0.298
     -
   * - Slice dividers and their buffers, TX and RX
     - 0.184, 0.172
     -
   * - Total
     - 7.93
     -

The eye of the typical run is shown below. It is made by
``scripts/plot_eye.py`` from the run's waveform.

.. image:: eye_typical.png

6. Receive logic
================

The receive logic of one lane is synthesisable SystemVerilog in ``rtl/``.
Every register runs on rx_clk250, and the 125 MHz word rate is an enable
rather than a divided clock, so the lane has one clock. The modules built
for this first lane are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Function
   * - toulane_rx_lane
     - 2:1 stage to 48 samples per word, a window over samples -4 to 47,
       sixteen phase-detecting cells, the vote and the four-vote loop filter
   * - toulane_pick
     - edge histogram over eight words, pick range and clamp
   * - toulane_align
     - word alignment on 16'h0F35, whose sixteen rotations are distinct
   * - toulane_prbs
     - parallel PRBS7 generator and self-seeding checker, 16 bits per word

The pick is an offset p from the centre sample of each bit, and bit b of a
word uses sample 3b-1+p. LOCK sets p in -1 to 1 opposite the busiest pair
of adjacent sample phases, and may re-frame across a bit boundary. From
ALIGN on, tracking moves p within -2 to 2 without re-framing, and only a
vote pointing further out at -2 or 2 counts against the clamp. Sixteen such
votes in a row set a sticky flag and return the lane to LOCK. The numbering
3b-1+p never needs a sample of the next word, so the pick adds no word of
latency. A phase-detecting cell votes UP when the sample before the pick
differs from the pick and the sample after it, and DOWN in the mirror case,
which is this design's reading of the phase-detecting cells of the digital
PLL in the low-EMI digital video interface (IEEE JSSC, May 1998, Section
IV.B).

The Icarus testbenches in ``tests/rtl/`` check the PRBS7 generator and
checker, the aligner at all sixteen rotations, the histogram start at 48
skews per UI, a pick started on the crossing, a skew sweep from -2 to +2 UI
in UI/48 steps with an eye of 0.8 UI and rare jitter, and the case of
crossings midway between two picks over 2,000 words. They run from
``tests/test_rtl.py`` and passed 50 of 50 in the clean-clone CI runs. A
generic Yosys synthesis run made while the logic was written mapped the
three modules to 2,205 cells with no latch. It is not part of CI.

7. Parts not built yet
======================

The parts below belong to the specification and are listed in the pending
list that CI prints, each with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - State
   * - Model bench
     - the statistical eye from pulse responses, block parameters taken
       from the block decks, and the RTL trained on seventeen lanes over
       the skew sweep are not built
   * - Sampler mismatch bench
     - thirty fixed seeds at three corners with the trim search, not built
   * - Logic bench
     - the self-checking bench around the model, with the calibration
       failure case and the reset test, not built
   * - TX logic, trim, sequencer, sideband, repair, registers
     - not built. The rules below are part of their description.
   * - OpenROAD flow
     - not run
   * - Sampler layout
     - not drawn, so every figure in this datasheet is from the schematic
   * - Faults
     - none of the four is planted yet

The training sequencer, when it is built, must keep a fail flag per lane
in CAL, LOCK and ALIGN, mask a flagged data lane and repair it after CHECK,
and disable repair when the spare itself is flagged. After ALIGN it must
unwrap each lane's rotation against a passing reference lane and delay
every lane to the latest word, so that lanes skewed across a word boundary
deliver the same transmitted word together. Every sideband request starts
an acknowledge time-out on the APB clock, and only an acknowledge edge seen
after the request is accepted.

8. Verification and run time
============================

``make test`` runs the pytest suite and then ``signoff run
signoff/toulane.toml`` whole, which runs every bench at the three corners
of the specification. Only its last line, SIGNOFF PASS, is a sign-off.
Every row or part that is not met yet stands in ``signoff/pending`` with
its reason, and CI prints that file.

The CPU time of each bench per corner is given below, as measured in the
runs that closed each block with ``signoff sim`` on the shared eight-core
machine. Loaded runs read somewhat higher than quiet ones.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench
     - CPU s per corner
     - Note
   * - lane
     - 981 to 1293
     - over the 15 CPU-minute aim of the lane bench, see below
   * - rx_demux
     - 44 to 59
     -
   * - rx_sampler
     - 109 to 134
     -
   * - rx_sampler_ripple
     - 72 to 91
     -
   * - rx_sampler_cal
     - 37 to 41
     -
   * - rx_clkdiv
     - 34 to 41
     -
   * - tx_ser2
     - 20 to 23
     - includes tx_clkdiv and tx_mux4
   * - tx_clkdiv, tx_mux4
     - 11 to 14
     -
   * - rx_clkbuf
     - about 30
     - with its thirty-seed mismatch row
   * - tx_driver, tx_clkbuf, rx_clkrx, rx_sampler_hold, channel
     - under 5 each
     -
   * - pytest suite
     - about 60 in all
     - one run, not per corner

The lane bench takes 16 to 22 CPU-minutes per corner against an aim of 15.
Its cost is the transient of about 2,100 MOSFETs over 400 UI, about 15 ms
per time point with KLU, plus about 2 minutes that ngspice spends
expanding the kit's device subcircuits, which grows with the square of the
device count. The serialiser and the demultiplexer were rewritten with
shared clocks (460 to 190 and 1,186 to 628 devices), and the deck runs KLU
at a relative tolerance of 2e-3. In a pair of typical-corner lane runs made
before the last sampler change, 2e-3 against 1e-3 moved the eye height by
2.5 mV, the eye width by under 0.01 UI and the energy by 0.1 %, and cut the
CPU time from 1,266 s to 986 s.

``.ci/run`` prints its wall time at the end of every run. Runs of it on a
clean clone with an empty HOME, on the eight-core machine, took 1,081 to
1,276 s, of which signoff's spec check took 1,026 to 1,215 s with the three
lane runs side by side. This is within the 30 minutes that CI aims at.
