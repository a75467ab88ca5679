* Inverter drain current with the body plain and with forward body bias
.include setup.spice
.include inverter.spice

* supply at VIN, with each biased body the bias beyond its device's source
vin supply 0 0.3
vbody_n body_n 0 {bias}
vbody_p supply body_p {bias}

* nFET: gate, drain and pFET at VIN, so the pFET is off with no drain-source voltage
vdrain_n_plain supply drain_n_plain 0
xn_plain supply drain_n_plain supply 0 0 supply inverter
vdrain_n_biased supply drain_n_biased 0
xn_biased supply drain_n_biased supply 0 body_n supply inverter

* pFET: gate, drain and nFET at 0 V, so the nFET is off with no drain-source voltage
vdrain_p_plain drain_p_plain 0 0
xp_plain 0 drain_p_plain supply 0 0 supply inverter
vdrain_p_biased drain_p_biased 0 0
xp_biased 0 drain_p_biased supply 0 0 body_p inverter

.control

* sweep VIN and write each drain current
* The meters sit in the drains alone, so a forward-biased source junction adds nothing. Each
* reads positive: into the nFET's drain, out of the pFET's.
dc vin 0.25 0.30 0.01
let nfet_plain_a = i(vdrain_n_plain)
let nfet_biased_a = i(vdrain_n_biased)
let pfet_plain_a = i(vdrain_p_plain)
let pfet_biased_a = i(vdrain_p_biased)
wrdata currents.txt nfet_plain_a nfet_biased_a pfet_plain_a pfet_biased_a
let points = length(nfet_plain_a)
echo "points = $&points"
.endc
.end
