alcora transformer small signal

* primary driven, secondary open
xopen tank_p1 tank_n1 0 src_p1 src_n1 0 alcora_xfmr
vport1 drive1 tank_n1 dc 0 ac 1
rport1 drive1 tank_p1 50

* secondary driven, primary open
xsecondary tank_p2 tank_n2 0 src_p2 src_n2 0 alcora_xfmr
vport2 drive2 src_n2 dc 0 ac 1
rport2 drive2 src_p2 50

* primary driven, secondary shorted at the lead ends
xshort tank_p3 tank_n3 0 src3 src3 0 alcora_xfmr
vport3 drive3 tank_n3 dc 0 ac 1
rport3 drive3 tank_p3 50

.control
set num_threads=1
* failing values until measured
let q_primary = 0
let q_secondary = 0
let l_primary_nh = 0
let l_secondary_nh = 0
let ratio_sp = 0
let k_coupling = 0
let lead_ph = 0
let srf_ghz = 0

save v(tank_p1) v(tank_n1) v(src_p1) v(src_n1) v(xopen.coil_p) i(vport1) v(src_p2) v(src_n2) i(vport2) v(tank_p3) v(tank_n3) i(vport3)

* spot values at the carrier
ac lin 1 2.44e9 2.44e9
let omega = 2*pi*2.44e9
let z_primary = (v(tank_p1) - v(tank_n1))/(-i(vport1))
let z_secondary = (v(src_p2) - v(src_n2))/(-i(vport2))
let z_short = (v(tank_p3) - v(tank_n3))/(-i(vport3))
let z_lead = (v(tank_p1) - v(xopen.coil_p))/(-i(vport1))
let q_primary = imag(z_primary)/real(z_primary)
let q_secondary = imag(z_secondary)/real(z_secondary)
let l_primary_nh = imag(z_primary)/omega*1e9
let l_secondary_nh = imag(z_secondary)/omega*1e9
let ratio_sp = real((v(src_p1) - v(src_n1))/(v(tank_p1) - v(tank_n1)))
let k_coupling = sqrt(1 - imag(z_short)/imag(z_primary))
let lead_ph = imag(z_lead)/omega*1e12
echo "q_primary = $&q_primary"
echo "q_secondary = $&q_secondary"
echo "l_primary_nh = $&l_primary_nh"
echo "l_secondary_nh = $&l_secondary_nh"
echo "ratio_sp = $&ratio_sp"
echo "k_coupling = $&k_coupling"
echo "lead_ph = $&lead_ph"

* self-resonance of the primary
* when the reactance stays inductive up to 20 GHz, 20 is printed
ac dec 100 1e8 2e10
let reactance = imag((v(tank_p1) - v(tank_n1))/(-i(vport1)))
if vecmin(reactance) < 0
  meas ac srf_hz when reactance=0 fall=1
  let srf_ghz = srf_hz/1e9
else
  let srf_ghz = 20
end
echo "srf_ghz = $&srf_ghz"
.endc
.end
