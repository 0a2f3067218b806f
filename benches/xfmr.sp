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
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(tank_p1) v(tank_n1) v(src_p1) v(src_n1) v(xopen.coil_p) i(vport1) v(src_p2) v(src_n2) i(vport2) v(tank_p3) v(tank_n3) i(vport3)

* three points about the carrier
ac lin 3 2.43e9 2.45e9
let z_primary = (v(tank_p1) - v(tank_n1))/(-i(vport1))
let z_secondary = (v(src_p2) - v(src_n2))/(-i(vport2))
let z_short = (v(tank_p3) - v(tank_n3))/(-i(vport3))
let z_lead = (v(tank_p1) - v(xopen.coil_p))/(-i(vport1))
let ratio = (v(src_p1) - v(src_n1))/(v(tank_p1) - v(tank_n1))
let primary_re = real(z_primary)
let primary_im = imag(z_primary)
let secondary_re = real(z_secondary)
let secondary_im = imag(z_secondary)
let short_re = real(z_short)
let short_im = imag(z_short)
let lead_re = real(z_lead)
let lead_im = imag(z_lead)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata carrier.dat primary_re primary_im secondary_re secondary_im short_re short_im lead_re lead_im ratio_re ratio_im
destroy all

* primary reactance up to 20 GHz, for its self-resonance
ac dec 100 1e8 2e10
let z_primary = (v(tank_p1) - v(tank_n1))/(-i(vport1))
let primary_re = real(z_primary)
let primary_im = imag(z_primary)
wrdata sweep.dat primary_re primary_im
.endc
.end
