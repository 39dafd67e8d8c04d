offset of each OTA in its place in the core, held in the clear
.include ../ip/biquad.sp
.include ../ip/bias.sp

* supplies and references
vdd vdd 0 {vdd}
viref_supply iref_supply 0 {vdd}
iref iref_supply iref 1u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 10k
vin_source vin_source 0 {vdd/2}
rin vin_source vin 1k

* phase lines held in ph1 with the clear closed
* the clear puts each OTA in unity feedback, so v1 and out sit at vcm plus its offset
vhigh high 0 {vdd}
xbias iref vdd 0 bias
xcore vin vcm iref high 0 0 high high 0 0 high high 0 high 0 out v1 vdd 0 biquad
cload out 0 0.5p

.control
op
let ota1_offset_mv = (v(v1) - v(vcm)) * 1e3
let ota2_offset_mv = (v(out) - v(vcm)) * 1e3
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota2_offset_mv = $&ota2_offset_mv"
.endc
.end
