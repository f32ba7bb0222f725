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

The table below gives the specification's rows and the main project rows. "Schematic" means the transistor schematic with estimated wire loads (the sampler, whose layout now holds its own wiring, carries none), "extracted layout" the drawn sampler's own extraction, "model" the statistical model built from block simulations at that corner, and "RTL" a logic simulation. Unless the last column names another run, every figure comes from the clean-clone CI run of commit 6c7d2a4 (`make test`, `signoff run` of both configurations). The lane's bit counts come from a 244-UI transient and prove no error rate, and every rate from the model is an estimate with 5 ps rms TX and 5 ps rms clock jitter and the decision noise of the sampler.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench, source |
|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 errors, at least 127 bits | 0 of 160 | 0 of 160 | 0 of 160 | `lane`, schematic |
| Eye height at the sampler input | at least 120 mV (slow) | 1588 mV | 1434 mV | 1700 mV | `lane`, schematic |
| Eye width at the sampler input | at least 0.5 UI (slow), 0.65 UI stretch | 0.94 UI | 0.90 UI | 0.93 UI | `lane`, schematic |
| Pad-to-word latency | at most 48 ns | 20.98 ns | 21.15 ns | 20.87 ns | `lane`, schematic and RTL |
| Energy | at most 30 pJ/bit (typical) | 9.93 pJ/bit | 9.06 pJ/bit | 10.90 pJ/bit | `lane`, schematic |
| Model eye against the transistor eye | within 20 % | 3.9 % | 4.4 % | 2.4 % | `lane`, model and schematic |
| Sampler offset after trim, worst of 30 seeds | at most 10 mV | 4.50 mV | 2.97 mV | 3.11 mV | `sampler`, schematic |
| Static skew trained, worst time | within 1,000 word clocks | 287 | 287 | 287 | `model`, model and RTL |
| Bit errors after training, skew reach | 0, at least 2 UI | 0, 2 UI | 0, 2 UI | 0, 2 UI | `model`, model and RTL |
| Statistical eye at BER 1e-12 | at least 120 mV and 0.5 UI (slow) | 720 mV, 0.75 UI | 549 mV, 0.71 UI | 919 mV, 0.78 UI | `model`, model |
| Logic bench failures, calibration-failure cases | 0, at least 1 | 0 of 43, 5 | | | `logic`, RTL |
| Reset test, unknown bits of bits inspected | 0, at least 256 | 0 of 1705 | | | `logic`, RTL |
| Receive pad peak (project row) | at most 1.95 V | 1.889 V | 1.792 V | 1.987 V, not met | `lane`, schematic |
| vref ripple, lane and sampler deck (project rows) | at most 3 mV | 2.27, 1.72 mV | 1.72, 1.57 mV | 2.97, 1.99 mV | `lane` and `rx_sampler_ripple`, schematic |
| Sampler decision at 10 mV (project row) | at most 400 ps | 277 ps | 382 ps | 169 ps | `rx_sampler`, schematic |
| Trim step, trim range (project rows) | at most 3 mV, at least 45 mV | 2.57, 69.6 mV | 1.81, 48.5 mV | 2.43, 55.7 mV | `rx_sampler`, schematic |
| Sampler at ss, -40 C, 1.71 V (project rows) | at most 400 ps, at least 45 mV | | 631 ps, 0 mV, not met | | `rx_sampler` held at -40 C, schematic |
| Drawn sampler decision at 10 mV (project row, `signoff/rx_sampler.toml`) | at most 400 ps | 497 ps, not met | 696 ps, not met | 322 ps | `rx_sampler_drawn`, extracted layout |
| Drawn sampler DRC, LVS (`signoff/rx_sampler.toml`) | no violation, match | no violation, 69 devices and 14 ports match | | | layout checks, drawn layout |
| OpenROAD flow rows | no violation, no negative slack | not built | | | |

The sampler is drawn and passes DRC and LVS in its own configuration, `signoff/rx_sampler.toml`, but its extracted netlist decides too slowly, so it is not placed back in the lane and the rows that ask for the extracted sampler are met on the schematic only (datasheet, Section 4.3). The lane's vref ripple at the fast corner rose from 2.89 to 2.97 mV when the sampler's estimated wire loads left the schematic, which is now the lane's smallest margin. The OpenROAD flow is not built, and every row or part not met stands in `signoff/pending` with its reason.

## Commands

Two commands do all the set-up on a fresh machine: a Python virtual environment in `build/venv` with the packages of `requirements.txt`, and the channel ladder in `build/`.

| Command | What it does |
|---|---|
| `make lane` | runs the lane at the typical corner (`signoff sim signoff/toulane.toml lane --corner tt_025C_1v80`) |
| `make test` | builds the sampler layout, then runs the tests (`pytest -n 4 tests`) beside `signoff run` whole on `signoff/rx_sampler.toml` and `signoff/toulane.toml`, then prints `signoff/pending` and pytest's output; a failure of any fails it |
| `make layout` | draws the sampler in Magic (`layout/rx_sampler.tcl`) and writes its GDS and the merged extraction into `build/layout/`; `make test` runs it first |
| `make layout-plot` | redraws `doc/rx_sampler_layout.png` from that GDS |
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
| `channel/` | per-unit-length parameters of the package trace |
| `toulane/` | Python: channel model and ladder writer, statistical model, block simulations, training harness, lane measurements, Liberty launch delay, PRBS |
| `scripts/` | plot scripts for the committed PNG files |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest and Icarus tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, review table, design failure notes and plots |

The specification names scikit-rf, SciPy, Matplotlib and pytest, which are installed from PyPI at the versions in `requirements.txt`, with pytest-xdist to run the tests on four workers, and the klayout module draws the layout plot. The slice logic bench and the model's training harness run in Verilator, because the model channel is too slow in Icarus for the bench's CPU budget. The reset test and the unit testbenches run in Icarus.
