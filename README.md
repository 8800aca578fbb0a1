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

| Row | Limit | Result | Run | View |
|---|---|---|---|---|
| power at tt | at most 20 uW (stretch 8) | 3.80 uW | `signoff run signoff/comet_sar.toml` | schematic with extracted array |
| eight DC inputs at tt, 3 mismatch samples | within 2 LSB | 0.58, 0.40 and 0.82 LSB | same | schematic with extracted array |
| eight DC inputs at every corner | within 3 LSB | 0.40, 0.31 and 0.46 LSB at tt, ss_cold and ff_hot | same | schematic with extracted array |
| comparator decision at 0.85 mV | within 40 ns | 6.3 ns at tt, 13.8 ns at ss_cold, 3.9 ns at ff_hot (worst of 0.05 V and 0.5 V common mode) | `signoff run signoff/comet_sar.toml` | schematic |
| top-plate parasitic gain error | at most 10 % | 3.23 % at tt, 3.01 % at ss_cold, 3.48 % at ff_hot | `signoff run signoff/cdac_half.toml`, and in comet_sar | extracted |
| top plate moved by a minimum-spaced line | at most 0.2 mV | 0.00027 mV at tt and ss_cold, 0.00014 mV at ff_hot | `signoff run signoff/cdac_xtalk.toml`, and in comet_sar | extracted |
| DNL after trim, ENOB, model agreement | | not built yet | | model |
| logic bench, route and slack of sar_ctrl | | not built yet | | |

The convert bench runs the whole converter on the kit's cards with the
synthesized logic, eight DC inputs in one transient. It places time points
every 100 ps for 7 ns after each comparator clock edge, because with the
simulator's own steps the latch's regeneration was damped and small residues
were decided wrongly. With those points all six whole-converter runs of the
last CI run (three corners, three mismatch seeds) ran through on the kit's
cards, where every earlier run had stopped on a NaN that the cards reach in
the flip-flop cells' gate-current branch (design notes). Why the points
avoid it is not known. The stand-in
of those runs (`make standin-all`, gate current off inside the standard
cells only) gave the same codes and is kept as a make target, and CI still
runs two conversions of it.

The drawn cdac_half and cdac_xtalk are DRC-clean in the kit's rules and
match their SPICE netlists in LVS. Every bench that uses the array simulates
its extracted netlist, and only the routes around the array are estimated
(`spice/array_routes.spice`). The leaf cells are simulated from their xschem
schematics and sar_ctrl as the sg13g2_stdcell netlist that Yosys
synthesizes. The real-number model does not exist yet. The rows that are not
met or not built stand in `signoff/pending`, which CI prints.

![drawn cdac_half](doc/plots/cdac_half.png)

The drawn cdac_half (`python3 doc/plots/plot_layout.py` from the GDS that
`make layout` writes): the common-centroid main array under its TopMetal1
straps and spine inside the VSS shield ring, and the four trim islands below
it.

![one conversion at tt](doc/plots/conversion_tt.png)

The plot shows both top plates, the comparator clock and its decisions
during conversion 4 (0.7 V differential) of `signoff sim
signoff/comet_sar.toml convert --corner tt`, in a run on the kit's cards
that stopped at 35.6 us, before the array was drawn.
`doc/plots/plot_conversion.py` makes it from that run's waveform file.

## Set-up

The project needs `signoff`, the sign-off command of this team, together with
ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Python 3
with pytest (and matplotlib and the klayout module for `make plots`), and the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`). Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

Run the whole converter at tt and print its eight codes and its power:

    make convert-tt

The stand-in prints the codes, the power and the fit at one corner, or at
all three corners and three seeds side by side, with gate current off inside
the standard cells:

    make convert-standin CORNER=tt
    make standin-all

Outside CI, `make crossings` runs each block's shortest bench at the corner
crossings, `make comparator-offset` the comparator's offset over ten
mismatch samples, and `make repro-nan` the logic-alone reproducer of the
convergence stop.

Build everything from source, run `signoff run` on every configuration in
`signoff/` and run the project's tests (this is what CI runs):

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells with their symbols |
| spice | comet_sar, cdac_half, cdac_xtalk and the estimated routes around the array |
| layout | Magic Tcl scripts of cdac_half and cdac_xtalk |
| rtl | sar_ctrl |
| synth | Yosys script and the converter from its netlist to SPICE |
| benches | ngspice decks, the convert post script, the stand-in and the crossings |
| python | Fit of the DC conversions |
| signoff | Configurations, the copies of the locked limits, the pending list |
| tests | pytest, with cases/ and faults/ |
| doc | Design review, design notes and plots |
