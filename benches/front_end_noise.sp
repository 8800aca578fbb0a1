comet_sar noise estimates from .noise: kT/C of one half and the comparator
* The top plate's output noise while tracking, integrated over all
* frequencies, is the kT/C that the falling TRACK edge freezes on it. The
* comparator is held with its clock high and its integrating nodes halfway
* to the trip level of the offset run, and its input noise is weighted by the
* integration window.
.param vdd=1.2 vref=1.0 vcm=0.05 vhold=0.2 tint=5n
.csparam tint={tint}
.include spice/array_routes.spice
.include spice/comet_sar.spice

vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* one half, tracking a 1 kOhm source
vin vin_src 0 dc 0.5 ac 1
rin vin_src vin 1k
vtrack track 0 {vdd}
vtrack_b track_b 0 0
vlow low 0 0
xhalf vin top low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ track track_b vref vdd 0 comet_sar_half
xload top top low load_p load_n vdd 0 comparator

* held comparator; the hold sources' currents are read out as voltages
vclk_hold clk_hold 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 dc 0 ac 1
einp inp_hold cm vid 0 0.5
einn inn_hold cm vid 0 -0.5
xhold inp_hold inn_hold clk_hold outp_hold outn_hold vdd 0 comparator
vdp_hold xhold.dp 0 {vhold}
vdn_hold xhold.dn 0 {vhold}
hdp idp 0 vdp_hold 1
hdn idn 0 vdn_hold 1

* KLU breaks .noise
.option sparse
.op

.control
noise v(top) vin dec 20 1 1e12
setplot noise2
let ktc_uv = onoise_total*1e6
echo "ktc_uv = $&ktc_uv"

noise v(idp,idn) vid dec 50 1k 10G
* a sinc^2 weight (noise bandwidth 1/(2 tint)); on a log grid df = f dln(f),
* so the integral is a plain sum
setplot noise3
let x = pi*frequency*tint
let weight = (sin(x)/x)^2
let step = ln(10)/50
let density = inoise_spectrum^2*weight*frequency*step
let comparator_uv = sqrt(mean(density)*length(density))*1e6
echo "comparator_uv = $&comparator_uv"
.endc
.end
