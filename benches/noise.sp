* ----------------------------------------------------------------------------
* noise.sp
* Spot noise figure at 140 GHz by .noise
* ----------------------------------------------------------------------------
.include spice/core.spice
.include spice/koulane.spice
.include benches/testbed.inc

* supply feed and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default

* 50 ohm source and load
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
xload   rf_out term50

xamp rf_in rf_out vcc 0 trim0 trim1 koulane

.control
set num_threads=1
* KLU gives wrong .noise results here, so the sparse solver is forced.
option sparse
op
let vb_rf = v(xamp.vb_rf)
if vb_rf < 0.7
  echo "error: RFBA base bias is down, vb_rf = $&vb_rf"
  quit 1
end

noise v(rf_out) vsource lin 3 139e9 141e9
setplot noise1

* The source resistor is noiseless, so the input noise is all added noise,
* taken against a 290 K source.
let kboltz = 1.380649e-23
let reference_density = 4 * kboltz * 290 * 50
let added_density = inoise_spectrum[1] ^ 2
let noise_factor = 1 + added_density / reference_density
let nf = 10 * log10(noise_factor)
echo "nf_db = $&nf"
.endc
.end
