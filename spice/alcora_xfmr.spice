.subckt alcora_xfmr tank_p tank_n vdd src_p src_n vss

* leads to the core
* about 75 um of stacked met4/met5, 12 um wide, so 50 pH and 0.1 ohm a side
ldrain_p tank_p drain_p 50p
rdrain_p drain_p coil_p 0.1 tc1=3.9e-3
ldrain_n tank_n drain_n 50p
rdrain_n drain_n coil_n 0.1 tc1=3.9e-3
lsource_p src_p source_p 50p
rsource_p source_p sec_p 0.1 tc1=3.9e-3
lsource_n src_n source_n 50p
rsource_n source_n sec_n 0.1 tc1=3.9e-3

* primary halves
* 2 nH each with 0.5 coupling between them, so 3 nH a half and 6 nH across the ends
* series loss sets Q = 10 at 2.44 GHz and 27 C, leads and substrate included
rprimary_p coil_p primary_p 4.15 tc1=3.9e-3
lprimary_p primary_p vdd 2n
lprimary_n vdd primary_n 2n
rprimary_n primary_n coil_n 4.15 tc1=3.9e-3

* secondary halves
* 0.35 nH a half, 0.79 nH across the ends with the leads, 0.13 of the primary
* series loss sets Q = 10 as for the primary
rsecondary_p sec_p secondary_p 0.495 tc1=3.9e-3
lsecondary_p secondary_p vss 0.231n
lsecondary_n vss secondary_n 0.231n
rsecondary_n secondary_n sec_n 0.495 tc1=3.9e-3

* magnetic coupling
* first nodes are dotted, so src_p moves with tank_p
* near halves 0.75 and far halves 0.37 give k of about 0.75 in both the differential and the common mode
* with the leads this is k = 0.7 and a voltage ratio of 0.25 at the lead ends
khalves_primary lprimary_p lprimary_n 0.5
khalves_secondary lsecondary_p lsecondary_n 0.5
knear_p lprimary_p lsecondary_p 0.75
knear_n lprimary_n lsecondary_n 0.75
kfar_p lprimary_p lsecondary_n 0.37
kfar_n lprimary_n lsecondary_p 0.37

* interwinding capacitance
* about 20 fF for the overlap of the two windings, split between the ends
cwinding_p coil_p sec_p 10f
cwinding_n coil_n sec_n 10f

* oxide and substrate
* oxide about 40 fF at each primary end and 50 fF at the tap (spiral about 200 um across on
* met5) and 25 fF at each secondary end
* the secondary tap is the substrate contact, so it has no network of its own
* substrate r times c is 10 ps (about 10 ohm cm)
coxide_tank_p coil_p sub_tank_p 40f
rsub_tank_p sub_tank_p vss 400
csub_tank_p sub_tank_p vss 26f
coxide_tank_n coil_n sub_tank_n 40f
rsub_tank_n sub_tank_n vss 400
csub_tank_n sub_tank_n vss 26f
coxide_tap vdd sub_tap 50f
rsub_tap sub_tap vss 300
csub_tap sub_tap vss 35f
coxide_src_p sec_p sub_src_p 25f
rsub_src_p sub_src_p vss 600
csub_src_p sub_src_p vss 17f
coxide_src_n sec_n sub_src_n 25f
rsub_src_n sub_src_n vss 600
csub_src_n sub_src_n vss 17f

.ends
