# toulane

toulane is a 2 GBd single-ended die-to-die transmit and receive slice in SKY130 at 1.8 V for chiplets on an organic package. One slice carries sixteen data lanes, a spare and a forwarded 500 MHz clock over an 8 mm coupled trace. The receiver is unterminated and recovers each lane by three-times oversampling with digital phase picking, after the digital PLL of the 1.04 GBd low-EMI digital video interface (IEEE JSSC, May 1998, Section IV.B), so every lane deskews itself with no analog delay line.

One data lane and the forwarded-clock lane are built in hand-written SPICE on the kit's transistors. The slice logic for sixteen lanes and the spare is in SystemVerilog, and the statistical model of the slice is in Python. At each corner the block simulations set the model, the slice logic trains on the model, and the transistor lane runs with the pick and trim codes that the logic found. The datasheet is `doc/datasheet.rst` and the review table is `doc/design_review.rst`.

## Block diagram

```
 TX logic 8b @250M  +---------+ 4b @500M +---------+ 2 Gb/s +-----------+   8 mm, 3 coupled lines    +----------------+     +----------+ 24b @250M  +---------------+
 (bench, Liberty -->| tx_ser2 |--------->| tx_mux4 |------->| tx_driver |--pad=[200f]~~~~~~~[200f]=pad-+->| rx_sampler x12 |---->| rx_demux |----------->|RX logic: pick,|--> 16b @125M
  launch delay)     +---------+          +---------+        +-----------+  aggressors on both sides   |  +----------------+     +----------+            |align, PRBS7   |
        clk250 (tx_clkdiv) --^   ck0..ck270 (tx_clkbuf x4)                  vref 500R + rx_vrefcap ---'       ^ ph0..ph11 (rx_clkbuf x12)  ^ clk250     +---------------+
 0011 --> tx_ser2 --> tx_mux4 --> tx_driver --pad=============================pad--> rx_clkrx --> bench DLL (12 phases) --'          (rx_clkdiv)
```

## Results

The table below gives the specification's rows and the main project rows. "Extracted layout" means the lane or deck with the drawn sampler's extraction at all twelve positions and every other block as its transistor schematic with estimated wire loads, "schematic" a deck without the sampler, "model" the statistical model built from block simulations at that corner, and "RTL" a logic simulation. The figures come from `signoff sim` and `signoff run` on the working tree of the commit that brought the split tie and the 12 um pad nfets (the sampler of this README), each bench at each corner in its own run folder, and the logic rows from a run of the logic bench on the working tree of the change that resized the logic for the flow; the clean-clone CI run is the sign-off. The lane's bit counts come from a 244-UI transient and prove no error rate, and every rate from the model is an estimate with 5 ps rms TX and 5 ps rms clock jitter and the decision noise of the sampler.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench, source |
|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 errors, at least 127 bits | 0 of 160 | 0 of 160 | 0 of 160 | `lane`, extracted layout |
| Eye height at the sampler input, tallest opening at any phase of the UI | at least 120 mV (slow) | 1473 mV | 1280 mV | 1629 mV | `lane`, extracted layout |
| Eye width at the sampler input | at least 0.5 UI (slow), 0.65 UI stretch | 0.93 UI | 0.85 UI | 0.93 UI | `lane`, extracted layout |
| Latency, pad to the aligner's output register at the run's word rotation | at most 48 ns, pad to word | 20.98 ns | 21.14 ns | 20.85 ns | `lane`, extracted layout and RTL |
| Energy | at most 30 pJ/bit (typical) | 8.62 pJ/bit | 7.89 pJ/bit | 9.47 pJ/bit | `lane`, extracted layout |
| Model eye against the transistor eye | within 20 % | 2.6 % | 1.5 % | 2.6 % | `lane`, model and extracted layout |
| Sampler offset after trim, worst of 30 seeds | at most 10 mV | 2.45 mV | 3.33 mV | 5.09 mV | `sampler`, extracted layout |
| Trim step beside the final code, worst of 30 seeds (project row) | at most 3 mV | 3.29 mV, not met | 1.00 mV | 2.47 mV | `sampler`, extracted layout |
| Static skew trained, worst time | within 1,000 word clocks | 345 (resized logic) | 342 (logic before the resize) | 342 (logic before the resize) | `model`, model on the extracted layout's block decks, and RTL |
| Bit errors after training, skew reach | 0, at least 2 UI | 0, 2 UI | 0, 2 UI | 0, 2 UI | `model`, model on the extracted layout's block decks, and RTL |
| Statistical eye at BER 1e-12 | at least 120 mV and 0.5 UI (slow) | 685 mV, 0.75 UI | 510 mV, 0.71 UI | 842 mV, 0.78 UI | `model`, model on the extracted layout's block decks |
| Logic bench failures, calibration-failure cases | 0, at least 1 | 0 of 44, 5 | | | `logic`, RTL |
| Reset test, unknown bits of bits inspected | 0, at least 256 | 0 of 1909 | | | `logic`, RTL |
| Receive pad peak (project row) | at most 1.95 V | 1.882 V | 1.781 V | 1.979 V, not met | `lane`, extracted layout |
| Lane vref ripple (project row) | at most 3 mV | 2.40 mV | 1.93 mV | 2.82 mV | `lane`, extracted layout |
| Sampler decision at 10 mV, codes 0, 64 and 127 (project rows) | at most 400 ps | 189 to 219 ps | 257 to 311 ps at 125 C | 153 to 159 ps | `rx_sampler`, extracted layout, at -40 and 125 C |
| Sampler decision at -40 C and 1.71 V, ss and fs (project rows) | at most 400 ps | | ss 351 and 352 ps at codes 0 and 64, 464 ps at code 127, not met; fs 461 ps at code 127, not met | | `rx_sampler`, extracted layout |
| Trim range and largest step (project rows) | at least 45 mV, at most 3 mV | 64.7, 1.05 mV | 51.7, 1.03 mV | 68.0, 1.10 mV | `rx_sampler`, extracted layout, worst of -40 and 125 C |
| Calibration deck: vref shift with PRBS7 on inp, code spread (project rows) | at most 1 mV, at most 1 code | 8.65 mV, 2 codes, not met | 6.47 mV, 2 codes, not met | 9.98 mV, 2 codes, not met | `rx_sampler_cal`, extracted layout |
| Sampler ripple deck, hold flips (project rows) | at most 3 mV, 0 | 1.80 mV, 0 | 1.61 mV, 0 | 2.12 mV, 0 | `rx_sampler_ripple`, `rx_sampler_hold`, extracted layout |
| Drawn sampler DRC, LVS (`signoff/rx_sampler.toml`) | no violation, match | no violation, 71 devices and 15 ports match | | | layout checks, drawn layout |
| OpenROAD flow rows | no violation, no negative slack | not met: -11.3 ns of setup slack at the slow corner after placement, not routed | | | `make flow` on the working tree, not in CI |

The sampler's trim is a 7-bit R-2R ladder that moves its reference gate, so no trim device loads the integration nodes, and the drawn sampler (1,592 um2, about 5 fF of wiring on x1 and x2) is placed back at all twelve positions: the lane, the model's block decks, the mismatch bench and the calibration deck simulate its extraction. Its tie to vref is split in two with a grounded middle node, so the pad's edges no longer reach vref in operation. Its own configuration `signoff/rx_sampler.toml` holds its block rows at five corners, the slice's three and the sf and fs processes at -40 C and 1.71 V, each at -40 and 125 C, and finds each threshold with a servo over 120 ns of clocking, once the reference side has settled. Two things are not met and stand in `signoff/pending`: with PRBS7 on the pad during calibration the open pad switch still moves vref by 7 to 10 mV (the partner sends idle zeros during CAL in training), and at -40 C and 1.71 V with the slow nfet the decision misses 400 ps at code 127 (464 ps at ss, 461 ps at fs). The logic goes through the kit's stock OpenROAD flow by `make flow`, but it does not meet timing yet, so its bench is not in CI, and every row or part not met stands in `signoff/pending` with its reason.

## Commands

Two commands do all the set-up on a fresh machine: a Python virtual environment in `build/venv` with the packages of `requirements.txt`, and the channel ladder in `build/`.

| Command | What it does |
|---|---|
| `make lane` | runs the lane at the typical corner (`signoff sim signoff/toulane.toml lane --corner tt_025C_1v80`) |
| `make test` | builds the sampler layout, then runs the tests (`pytest -n 4 tests`) beside `signoff run` whole on `signoff/rx_sampler.toml` and `signoff/toulane.toml`, then prints `signoff/pending` and pytest's output; a failure of any fails it |
| `make layout` | draws the sampler in Magic (`layout/rx_sampler.tcl`) and writes its GDS and the merged extraction into `build/layout/`; `make test` and `make lane` run it first |
| `make layout-plot` | redraws `doc/rx_sampler_layout.png` from that GDS |
| `make flow` | takes the slice logic through the kit's stock OpenROAD flow into `build/flow/` (`flow/run.sh`); outside CI until the logic meets timing |
| `make corners` | runs the block decks once at the crossed corners, outside CI (about an hour) |

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice, Icarus Verilog, Verilator, Magic and Netgen, and the SKY130 kit under `$PDK_ROOT`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every row is met the run ends in SIGNOFF OPEN, and every row and part that is not met yet is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the lane and slice levels above them |
| `benches/blocks/` | one short ngspice deck per block |
| `benches/lane/` | the lane deck, the lane and model bench script and the RX logic testbench it drives |
| `benches/model/` | block decks of the model, and the training harness top |
| `benches/logic/` | the model channel, the self-checking logic bench and the reset test |
| `layout/` | Magic Tcl script of the sampler layout and of the merged extraction the benches simulate |
| `benches/corners/` | crossed-corner configuration and sweep, run outside CI |
| `rtl/` | SystemVerilog of the slice logic |
| `flow/` | configuration, constraints, pin regions and run script of the stock OpenROAD flow |
| `benches/flow/` | bench script that reads the routed logic's violations and slack |
| `channel/` | per-unit-length parameters of the package trace |
| `toulane/` | Python: channel model and ladder writer, statistical model, block simulations, training harness, lane measurements, Liberty launch delay, PRBS |
| `scripts/` | plot scripts for the committed PNG files |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest and Icarus tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, review table, design failure notes and plots |

The specification names scikit-rf, SciPy, Matplotlib and pytest, which are installed from PyPI at the versions in `requirements.txt`, with pytest-xdist to run the tests on four workers, and the klayout module draws the layout plot. The slice logic bench and the model's training harness run in Verilator, because the model channel is too slow in Icarus for the bench's CPU budget. The reset test and the unit testbenches run in Icarus.
