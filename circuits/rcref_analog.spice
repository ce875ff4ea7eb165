* rcref_analog: the analog cells of GOSHAWK-RCREF joined as on the macro
.subckt rcref_analog vdda vss en drv_d chin_d chout_d smp rst_int c3 c2 c1 c0
+ f5 f4 f3 f2 f1 f0 clk dec
xbias vdda vss en vcm vcmo ib_int rcref_bias
xdco vdda vss en c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 clk rcref_dco
xdriver vdda vss clk en drv_d chin_d chout_d dp dn chin chinb chout choutb rcref_driver
xbridge dp dn vcm ap an vss rcref_bridge
xintegrator vdda vss en ib_int vcmo ap an chin chinb chout choutb rst_int op on rcref_integrator
* dec is 1 when on is above op, the sign that closes the modulator loop
xlatch vdda vss smp on op dec rcref_latch

* estimated wire loads between cells
cwire_clk clk vss 20f
cwire_ap ap vss 5f
cwire_an an vss 5f
cwire_op op vss 5f
cwire_on on vss 5f
cwire_vcm vcm vss 10f
.ends
