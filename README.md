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

The table below gives the specification's rows and the main project rows. Each figure names its run and its source. "Schematic" means the transistor schematic with estimated wire loads (no block is drawn yet), "model" the statistical model built from block simulations at that corner, and "RTL" a logic simulation. Lane, sampler and model figures come from `signoff sim` of the named bench at each corner on commit 8483e6a. The lane's bit counts come from a 280-UI transient and prove no error rate, and every rate from the model is an estimate with 5 ps rms TX and 5 ps rms clock jitter and the decision noise of the sampler.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run, source |
|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 errors, at least 127 bits | 0 of 192 | 0 of 192 | 0 of 192 | bench `lane`, schematic |
| Eye height at the sampler input | at least 120 mV (slow) | 1753 mV | 1623 mV | 1812 mV | bench `lane`, schematic |
| Eye width at the sampler input | at least 0.5 UI (slow), 0.65 UI stretch | 0.97 UI | 0.91 UI | 0.97 UI | bench `lane`, schematic |
| Pad-to-word latency | at most 48 ns | 21.0 ns | 21.2 ns | 20.9 ns | bench `lane`, schematic and RTL |
| Energy | at most 30 pJ/bit (typical) | 9.59 pJ/bit | 8.75 pJ/bit | 10.5 pJ/bit | bench `lane`, schematic |
| Model eye against the transistor eye | within 20 % | 2.1 % | 4.1 % | 0.5 % | bench `lane`, model and schematic |
| Sampler offset after trim | at most 10 mV | 26.1 mV, not met | 12.0 mV, not met | see CI | bench `sampler`, schematic, 30 seeds |
| Static skew trained, worst time | within 1,000 word clocks | 287 | 287 | 287 | bench `model`, model and RTL |
| Bit errors after training, skew reach | 0, at least 2 UI | 0, 2 UI | 0, 2 UI | 0, 2 UI | bench `model`, model and RTL |
| Statistical eye at BER 1e-12 | at least 120 mV and 0.5 UI (slow) | 883 mV, 0.75 UI | 713 mV, 0.74 UI | 1150 mV, 0.77 UI | bench `model`, model |
| Logic bench failures, calibration-failure cases | 0, at least 1 | 0 of 43, 5 | | | bench `logic`, RTL |
| Reset test, unknown bits of bits inspected | 0, at least 256 | 0 of 1705 | | | bench `logic`, RTL |
| Receive pad peak (project row) | at most 1.95 V | 1.959 V, not met | 1.867 V | 2.05 V, not met | bench `lane`, schematic |
| Trim step, trim range (project rows) | at most 3 mV, at least 45 mV | 2.96, 74.8 mV | 1.99, 50.6 mV | 2.64, 64.0 mV | bench `rx_sampler`, schematic |
| OpenROAD flow rows | no violation, no negative slack | not built | | | |

The logic bench's figures come from a `signoff sim` run of bench `logic` while it was written, and the model's figures from `signoff sim` runs of bench `model` with the 6-bit sampler. The sampler is not drawn, extracted or placed back yet, so the rows that ask for the extracted sampler are met on the schematic only. The OpenROAD flow and the sampler layout are not built, and every row or part not met stands in `signoff/pending` with its reason.

## Commands

Two commands do all the set-up on a fresh machine: a Python virtual environment in `build/venv` with the packages of `requirements.txt`, and the channel ladder in `build/`.

| Command | What it does |
|---|---|
| `make lane` | runs the lane at the typical corner (`signoff sim signoff/toulane.toml lane --corner tt_025C_1v80`) |
| `make test` | runs the tests (`pytest -n 4 tests`) and `signoff run signoff/toulane.toml` whole, then prints `signoff/pending` |
| `make corners` | runs the block decks once at the crossed corners, outside CI (about an hour) |

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice, Icarus Verilog and Verilator. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every row is met the run ends in SIGNOFF OPEN, and every row and part that is not met yet is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the lane and slice levels above them |
| `benches/blocks/` | one short ngspice deck per block |
| `benches/lane/` | the lane deck, the lane and model bench script and the RX logic testbench it drives |
| `benches/model/` | block decks of the model, and the training harness top |
| `benches/logic/` | the model channel, the self-checking logic bench and the reset test |
| `benches/corners/` | crossed-corner configuration and sweep, run outside CI |
| `rtl/` | SystemVerilog of the slice logic |
| `channel/` | per-unit-length parameters of the package trace |
| `toulane/` | Python: channel model and ladder writer, statistical model, block simulations, training harness, lane measurements, Liberty launch delay, PRBS |
| `scripts/` | plot scripts for the committed PNG files |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest and Icarus tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, review table, design failure notes and plots |

The specification names scikit-rf, SciPy, Matplotlib and pytest, which are installed from PyPI at the versions in `requirements.txt`, with pytest-xdist to run the tests on four workers. The slice logic bench and the model's training harness run in Verilator, because the model channel is too slow in Icarus for the bench's CPU budget. The reset test and the unit testbenches run in Icarus.
