# comet_sar

comet_sar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2
(sg13_lv devices) for the signal-strength and baseband channel of a low-power
radio. It runs from 1.08 V to 1.32 V with a 1.0 V reference and a 2.4 MHz
clock, and converts once every 12 clock periods. The input is sampled on the
top plates of two arrays of 520 MIM units of 1.15 um, which a grounded shield
encloses, and the four largest capacitors of each half carry a 4-bit trim that
a tester sets once per die.

```
 VINP ─[sample_switch]─┬─ TOP_P ──────────────┐
                       │   cdac_half (P)      ├─[comparator]── CMP_P, CMP_N ─┐
 VINN ─[sample_switch]─┼─ TOP_N ──────────────┘        ▲                     │
                       │   cdac_half (N)               │ CMP_CLK             ▼
        bottom plates ─┴─ plate_driver x9, trim_driver x16, trim_reset x4 ◄── sar_ctrl ◄── CLK, RST_N
                          (per half, supplied from VREF)      SWP/SWN[8:0]    │
 TRIM_P[15:0], TRIM_N[15:0] ──► trim_driver                                   └──► DOUT[9:0], VALID
```

## Results

The datasheet (`doc/datasheet.rst`) is the reference for the pins, the
timing, the trim procedure and its capture format, and the integration
notes. Its table of every row names the run of each figure. In short:

| Row | Limit | Result | View |
|---|---|---|---|
| power at tt | at most 20 uW (stretch 8) | 3.80 uW | transistors |
| eight DC inputs at tt, 3 mismatch samples | within 2 LSB | 0.40, 0.58 and 0.82 LSB | transistors |
| eight DC inputs at every corner | within 3 LSB | 0.40, 0.31 and 0.46 LSB at tt, ss_cold and ff_hot | transistors |
| comparator decision at 0.85 mV | within 40 ns | 13.8 ns worst (ss_cold, 0.5 V common mode) | schematic |
| top-plate parasitic gain error | at most 10 % | 3.01 to 3.48 % | extracted |
| top plate moved by a minimum-spaced line | at most 0.2 mV | 0.00027 mV worst | extracted |
| DNL after trim, 5 samples at each corner | at most 0.6 LSB | 0.11 to 0.21 LSB | model |
| DNL before trim (printed) | | 0.21 to 0.61 LSB | model |
| ENOB (stretch) | at least 9.3 bits | 9.67 to 9.75 bits | model |
| raw codes of model and transistors, eight inputs | within 1 LSB | 0, 1 and 1 LSB at tt, ss_cold and ff_hot | model and transistors |
| logic bench and reset test | no failure, no unknown output | 0 and 0 | Icarus, RTL and gates |
| route and slack of sar_ctrl | no violation, no negative slack | 0 violations, setup 167.04 ns, hold 0.099 ns | OpenROAD, slow and fast, 5 % derate |

"Transistors" is the whole converter in ngspice on the kit's cards: the leaf
cells from their xschem schematics, the drawn array extracted, the routes
around it estimated (`spice/array_routes.spice`), and sar_ctrl as the
sg13g2_stdcell netlist that Yosys synthesizes. The model is the
real-number SystemVerilog model (`model/comet_sar_model.sv`), whose
parameters come from a front-end bench on the same transistors at the same
corner and mismatch sample. Every row is met by `signoff run` on this
revision, the model rows by `signoff sim signoff/comet_sar.toml model` at
each corner. `signoff/pending`, which CI prints, is empty. The last two CI
runs took 39.5 and 37.6 minutes, 223.9 and 215.4 CPU minutes on 8 cores,
within the 240 of the plan (design notes, CPU time).

The convert bench holds the time step near 0.1 ns for 10 ns after each
rising clock edge (a 400 MHz sine on a separate node, `benches/step_limit.inc`), because with the
simulator's own steps the latch's regeneration was damped and small residues
were decided wrongly. It first did this with time points every 100 ps, at
about 1.2 times the CPU time of a run. With either, the whole-converter runs
ran through on the kit's cards, where every earlier run had stopped on a NaN
that the cards reach in the flip-flop cells' gate-current branch (design
notes). Why they avoid it is not known, and the same limit at the comparator
edges alone stopped at ff_hot. The stand-in of those runs (`make
standin-all`, gate current off inside the standard cells only) gave the same
codes and is kept as a make target outside CI.

![DNL and INL before and after trim](doc/plots/linearity.png)

![drawn cdac_half](doc/plots/cdac_half.png)

The drawn cdac_half (`python3 doc/plots/plot_layout.py` from the GDS that
`make layout` writes): the common-centroid main array under its TopMetal1
straps and spine inside the VSS shield ring, and the four trim islands below
it.

## Set-up

The project needs `signoff`, the sign-off command of this team, together with
ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`), Python 3 with NumPy and pytest (and matplotlib for `make
plots`), and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

Build everything from source, run `signoff run` on every configuration in
`signoff/` and run the project's tests (this is what CI runs):

    make test

While designing:

    make convert-tt                 # the whole converter at tt, its codes, power and agreement
    make model-samples CORNER=tt    # the model bench with five mismatch samples
    make logic                      # sar_ctrl's testbench on RTL and gates
    make flow                       # sar_ctrl through OpenROAD
    make trim-demo                  # the tester's trim search with the model as the die

The trim procedure itself runs on a tester as `PYTHONPATH=python python3 -m
comet_sar.trim search ...` (datasheet, trim). Outside CI, `make crossings`
runs each block's shortest bench at the corner crossings, `make
comparator-offset` the comparator's offset over ten mismatch samples, `make
decision-curve` the decision time at five common modes, `make standin-all`
the stand-in at the three corners and three seeds, and `make repro-nan` the
logic-alone reproducer of the convergence stop.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells with their symbols |
| spice | comet_sar, cdac_half, cdac_xtalk and the estimated routes around the array |
| layout | Magic Tcl scripts of cdac_half and cdac_xtalk |
| rtl | sar_ctrl |
| synth | Yosys script and the step that finishes its SPICE netlist |
| flow | OpenROAD-flow-scripts configuration, constraints and run script of sar_ctrl |
| model | Real-number model, its testbench, the front-end bench, the model bench and the logic testbench |
| benches | ngspice decks, the convert bench, the stand-in and the crossings |
| python | Linearity arithmetic, the fit of the DC conversions, the trim procedure and the ngspice runner |
| signoff | Configurations, the copies of the locked limits, the pending list |
| tests | pytest, with cases/ and faults/ |
| doc | Datasheet, design review, design notes and plots |
