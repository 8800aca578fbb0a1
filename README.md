# comet_sar

comet_sar is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2
(sg13_lv devices) for the signal-strength and baseband channel of a low-power
radio. It runs from 1.08 V to 1.32 V with a 1.0 V reference and a 2.4 MHz
clock, and converts once every 12 clock periods. The input is sampled on the
top plates of two arrays of 516 MIM units of 1.15 um, which a grounded shield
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
| power at tt | at most 20 uW | no figure on the kit's cards (see below); 3.11 uW on the stand-in | `signoff run signoff/comet_sar.toml`; stand-in `make convert-nogate` | schematic |
| eight DC inputs at tt, 3 mismatch samples | within 2 LSB | no figure on the kit's cards; 0.93 LSB on the stand-in, nominal only | same | schematic |
| eight DC inputs at every corner | within 3 LSB | no figure on the kit's cards; 0.93, 0.73 and 2.21 LSB at tt, ss_cold and ff_hot on the stand-in | same, `make convert-nogate CORNER=ss_cold` and `CORNER=ff_hot` | schematic |
| comparator decision at 0.85 mV | within 40 ns | 6.3 ns at tt, 13.8 ns at ss_cold, 3.9 ns at ff_hot (worst of 0.05 V and 0.5 V common mode) | `signoff run signoff/comet_sar.toml` | schematic |
| top-plate parasitic gain error | at most 10 % | 4.86 % at tt, 4.90 % at ss_cold, 4.82 % at ff_hot | same | schematic with estimated wire loads |
| top plate moved by a minimum-spaced line | at most 0.2 mV | 0.094 mV at tt, 0.090 mV at ss_cold, 0.095 mV at ff_hot | same | schematic with estimated couplings |
| DNL after trim, ENOB, model agreement | | not built yet | | model |
| logic bench, route and slack of sar_ctrl | | not built yet | | |

On the kit's MOS cards the whole-converter transient stops with "timestep
too small" after 1 to 38 us of its 40.8 us, because the cards' gate-to-channel
current returns NaN at some Newton iterate of the synthesized logic. The rows
of the convert bench therefore have no figure from signoff and stand on the
pending list as a tool item. `make convert-nogate` runs the same deck on a
copy of the cards with only that current switched off, and there every
conversion at every corner is right. Its figures are a stand-in, not a
sign-off, and the design notes give the details.

![one conversion at tt](doc/plots/conversion_tt.png)

The plot shows both top plates, the comparator clock and its decisions
during conversion 4 (0.7 V differential) of `signoff sim
signoff/comet_sar.toml convert --corner tt`, in the run that stopped at
35.6 us. `doc/plots/plot_conversion.py` makes it from that run's waveform
file.

Every figure is on the schematic: the leaf cells netlisted by xschem, the
array as hand-written SPICE with estimated wire loads, and sar_ctrl as the
sg13g2_stdcell netlist that Yosys synthesizes. Nothing is extracted yet,
because the array is not drawn, and the real-number model does not exist yet.
The rows that are not met or not built stand in `signoff/pending`, which CI
prints.

## Set-up

The project needs `signoff`, the sign-off command of this team, together with
ngspice 45, xschem, Yosys with read_slang, Python 3 with pytest (and
matplotlib for `make plots`), and the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`). Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

Run the whole converter at tt and print its eight codes and its power:

    make convert-tt

On the kit's cards this run stops before the eighth conversion (see above).
The stand-in prints the codes, the power and the fit:

    make convert-nogate

Build everything from source, run `signoff run` on every configuration in
`signoff/` and run the project's tests (this is what CI runs):

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells with their symbols |
| spice | comet_sar, cdac_half, cdac_xtalk and the wire-load estimates |
| rtl | sar_ctrl |
| synth | Yosys script and the converter from its netlist to SPICE |
| benches | ngspice decks and the convert post script |
| python | Fit of the DC conversions |
| signoff | Configuration, the copy of the locked limits, the pending list |
| tests | pytest, with cases/ and faults/ |
| doc | Design review, design notes and plots |
