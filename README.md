# toulane

toulane is a 2 GBd single-ended die-to-die transmit and receive slice in SKY130 at 1.8 V for chiplets on an organic package. One slice carries sixteen data lanes, a spare and a forwarded 500 MHz clock over an 8 mm coupled trace. The receiver is unterminated and recovers each lane by three-times oversampling with digital phase picking, after the digital PLL of the 1.04 GBd low-EMI digital video interface (IEEE JSSC, May 1998, Section IV.B), so every lane deskews itself with no analog delay line.

This first lane builds one data lane and the forwarded-clock lane in hand-written SPICE on the kit's transistors, with the RX pick, alignment and PRBS7 check in SystemVerilog. The datasheet is `doc/datasheet.rst` and the review table is `doc/design_review.rst`.

## Block diagram

```
 TX logic 8b @250M  +---------+ 4b @500M +---------+ 2 Gb/s +-----------+   8 mm, 3 coupled lines    +----------------+     +----------+ 24b @250M  +---------------+
 (bench, Liberty -->| tx_ser2 |--------->| tx_mux4 |------->| tx_driver |--pad=[200f]~~~~~~~[200f]=pad-+->| rx_sampler x12 |---->| rx_demux |----------->|RX logic: pick,|--> 16b @125M
  launch delay)     +---------+          +---------+        +-----------+  aggressors on both sides   |  +----------------+     +----------+            |align, PRBS7   |
        clk250 (tx_clkdiv) --^   ck0..ck270 (tx_clkbuf x4)                  vref 500R + rx_vrefcap ---'       ^ ph0..ph11 (rx_clkbuf x12)  ^ clk250     +---------------+
 0011 --> tx_ser2 --> tx_mux4 --> tx_driver --pad=============================pad--> rx_clkrx --> bench DLL (12 phases) --'          (rx_clkdiv)
```

## Results

The table below gives the specification's rows for this first lane. Every figure comes from the schematic with estimated wire loads (no block is drawn yet), through `signoff sim` or the clean-clone `signoff run` of the named bench on the committed design. The lane's bit counts come from a 400-UI transient and prove no error rate.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 errors, at least 127 bits | 0 of 176 | 0 of 176 | 0 of 176 | bench `lane` |
| Eye height at the sampler input | at least 120 mV (slow) | 1794 mV | 1659 mV | 1877 mV | bench `lane` |
| Eye width at the sampler input | at least 0.5 UI (slow), 0.65 UI stretch | 0.96 UI | 0.92 UI | 0.98 UI | bench `lane` |
| Pad-to-word latency | at most 48 ns | 21.0 ns | 21.2 ns | 20.9 ns | bench `lane` |
| Energy | at most 30 pJ/bit (typical) | 7.93 pJ/bit | 7.31 pJ/bit | 8.57 pJ/bit | bench `lane` |
| Sampler decision, 10 mV | at most 400 ps (project row) | 293 ps | 396 ps | 178 ps | bench `rx_sampler` |
| Trim range, smaller end | at least 45 mV (project row) | 77 mV | 48.7 mV | 68 mV | bench `rx_sampler` |
| Sampler offset after trim | at most 10 mV | not built | not built | not built | sampler mismatch bench |
| Static skew trained within 1,000 word clocks | model | not built | | | model bench |
| Model eye within 20 % of the transistor eye | | not built | not built | not built | model bench |

In this first lane the RX logic finds its pick on the lane's own samples, and every sampler runs at the mid trim code. The sampler is not drawn, extracted or placed back yet, so the rows that ask for the extracted sampler are met on the schematic only. The sampler mismatch bench, the model bench, the logic bench, the OpenROAD flow, the sampler layout and the four faults are not built, and they stand in `signoff/pending` with every row they hold.

## Commands

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`, the channel ladder in `build/`).

| Command | What it does |
|---|---|
| `make lane` | runs the lane at the typical corner (`signoff sim signoff/toulane.toml lane --corner tt_025C_1v80`) |
| `make test` | runs the tests (`pytest tests`) and `signoff run signoff/toulane.toml` whole, then prints `signoff/pending` |

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice and Icarus Verilog. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every row is met the run ends in SIGNOFF OPEN, and every row and part that is not met yet is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the lane and slice levels above them |
| `benches/blocks/` | one short ngspice deck per block |
| `benches/lane/` | the lane deck, the lane bench script and the RX logic testbench it drives |
| `rtl/` | SystemVerilog of the RX lane, the pick control, the aligner and PRBS7 |
| `channel/` | per-unit-length parameters of the package trace |
| `toulane/` | Python: channel model and ladder writer, lane measurements, Liberty launch delay, PRBS |
| `scripts/` | plot scripts for the committed PNG files |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest and Icarus tests, with their inputs in `tests/cases/` |
| `doc/` | datasheet, review table, design failure notes and plots |

The specification names scikit-rf, SciPy, Matplotlib and pytest, which are installed from PyPI at the versions in `requirements.txt`.
