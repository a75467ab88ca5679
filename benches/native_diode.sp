* Native diode characterisation: current against voltage, and terminal capacitance
.include setup.spice
.include diode.spice
.include dut.spice

* sweep: cathode at vc, anode vd above it, body at ground
vc cathode 0 0.1
vd anode cathode 0
xdiode anode cathode 0 dut

* capacitance: a second diode with each terminal on its own source
vcapacitance_anode capacitance_anode 0 0.3
vcapacitance_cathode capacitance_cathode 0 0.3
xcapacitance capacitance_anode capacitance_cathode 0 dut

.control

* sweep the drop from 0.6 V reverse to 1.2 V forward in 2 mV steps, cathode from 0.1 V to 3 V
dc vd -0.6 1.2 0.002 vc 0.1 3.0 0.05
let cathode_v = v(cathode)
let drop_v = v(anode) - v(cathode)
let current_a = -i(vd)
wrdata sweep.txt cathode_v drop_v current_a
let points = length(drop_v)
echo "points = $&points"

* drive each terminal at 100 kHz with both at the cathode voltage and the other terminal held
* Each ac run starts a plot of its own, so the anode's figure is kept as text.
foreach volts 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.25 2.5 2.75 3.0
  alter vcapacitance_anode dc = $volts
  alter vcapacitance_cathode dc = $volts
  alter vcapacitance_anode ac = 1
  alter vcapacitance_cathode ac = 0
  ac lin 1 100k 100k
  let anode_f = -imag(i(vcapacitance_anode)) / (2 * pi * 1e5)
  set anode = "$&anode_f"
  alter vcapacitance_anode ac = 0
  alter vcapacitance_cathode ac = 1
  ac lin 1 100k 100k
  let cathode_f = -imag(i(vcapacitance_cathode)) / (2 * pi * 1e5)
  echo "$volts $anode $&cathode_f" >> capacitance.txt
end
.endc
.end
