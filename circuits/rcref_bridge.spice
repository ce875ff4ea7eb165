.subckt rcref_bridge dp dn vcm ap an vss

* positive side filter
xrsp dp sp vss sky130_fd_pr__res_high_po w=1.41 l=137.5 $ 32 kohm, wide for matching
xcsp sp xp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf
xrpp xp vcm vss sky130_fd_pr__res_high_po w=1.41 l=137.5 $ 32 kohm, wide for matching
xcpp xp vcm sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf
cwxp xp vss 20f $ estimated wire load
cwsp sp vss 10f $ estimated wire load

* negative side filter
xrsn dn sn vss sky130_fd_pr__res_high_po w=1.41 l=137.5 $ 32 kohm, wide for matching
xcsn sn xn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf
xrpn xn vcm vss sky130_fd_pr__res_high_po w=1.41 l=137.5 $ 32 kohm, wide for matching
xcpn xn vcm sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf
cwxn xn vss 20f $ estimated wire load
cwsn sn vss 10f $ estimated wire load

* p side attenuator, sixteen equal units
xrap1 xp tp1 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap2 tp1 tp2 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap3 tp2 tp3 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap4 tp3 tp4 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap5 tp4 tp5 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap6 tp5 tp6 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap7 tp6 tp7 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap8 tp7 tp8 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap9 tp8 tp9 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap10 tp9 tp10 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap11 tp10 tp11 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap12 tp11 tp12 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap13 tp12 tp13 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap14 tp13 tp14 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap15 tp14 ap vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xrap16 ap vcm vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
cwap ap vss 10f $ estimated wire load

* n side attenuator, sixteen equal units
xran1 xn tn1 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran2 tn1 tn2 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran3 tn2 tn3 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran4 tn3 tn4 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran5 tn4 tn5 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran6 tn5 tn6 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran7 tn6 tn7 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran8 tn7 tn8 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran9 tn8 tn9 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran10 tn9 tn10 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran11 tn10 tn11 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran12 tn11 tn12 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran13 tn12 tn13 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran14 tn13 tn14 vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran15 tn14 an vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
xran16 an vcm vss sky130_fd_pr__res_high_po w=0.35 l=63.25 $ unit of 64 kohm
cwan an vss 10f $ estimated wire load

.ends rcref_bridge
