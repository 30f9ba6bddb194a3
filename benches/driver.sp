* bhips driver bench
.include corner.inc
.include bhips_psw.spice
.include bhips_psw_inner.spice
.include bhips_nsw.spice
.include bhips_nsw_iso.spice
.include bhips_cf.spice
.include bhips_driver.spice
.include sources.inc
.include analysis.inc

* Use Gear integration, because the trapezoidal rule rings on the bond wires at a hard edge.
* Start the operating point with gmin stepping, because plain Newton fails on the driver at ff.
* The supply ramps up from zero and the shunt conductance keeps the flying latches defined there.
.options method=gear noopiter rshunt=1e10

* bond wires
* Chip VSS is node 0, because the extracted cells tie their substrate to it. The board ground
* (vss_board) sits behind the VSS bond wire.
Lbond_vdd vdd_board vdd_wire {bond_h}
Rbond_vdd vdd_wire vdd {bond_ohm}
Lbond_vss vss_board vss_wire {bond_h}
Rbond_vss vss_wire 0 {bond_ohm}

* switches, each source through its ammeter
XP1 cft gp1 p1_source vdd bhips_psw
Vp1_source vdd p1_source 0
XP2 sw gp2 p2_source cft bhips_psw_inner
Vp2_source cft p2_source 0
XN2 sw gn2 n2_source cfb cft bhips_nsw_iso
Vn2_source n2_source cfb 0
XN1 cfb gn1 n1_source 0 bhips_nsw
Vn1_source n1_source 0 0

* flying capacitor
XCF cft cfb bhips_cf

* driver, supply pins through ammeters
Xdriver pwm_a pwm_b en sw cft_driver cfb gp1 gn1 gp2 gn2 vdd_driver 0 bhips_driver
Vdriver_vdd vdd vdd_driver 0
Vdriver_cft cft cft_driver 0

* pad
Cpad sw 0 {pad_f}

* on-chip decoupling, with the series resistance that damps it against the bond wires
Cdecoupling vdd decoupling {decoupling_f}
Rdecoupling decoupling 0 {decoupling_ohm}

* keeper stand-in
* It returns the driver's CFT current, low-passed over one period, and pulls the mean of V_CF to
* the model's mid V_CF through a clamped transconductance, so the ripple stays the inductor's.
Ekeeper_sense keeper_raw 0 cft cfb 1
Rkeeper_sense keeper_raw keeper_sense 1k
Ckeeper_sense keeper_sense 0 {keeper_filter_f}
Bkeeper_drain keeper_drain_raw 0 V=i(vdriver_cft)
Rkeeper_drain keeper_drain_raw keeper_drain 1k
Ckeeper_drain keeper_drain 0 {keeper_filter_f}
Bkeeper_top vdd cft I=max(-{keeper_clamp_a}, min({keeper_clamp_a}, v(keeper_drain) + {keeper_gm}*({vcf_mid}*min(1, time/{ramp_s}) - v(keeper_sense))))
Bkeeper_bottom cfb 0 I=max(-{keeper_clamp_a}, min({keeper_clamp_a}, v(keeper_drain) + {keeper_gm}*({vcf_mid}*min(1, time/{ramp_s}) - v(keeper_sense))))

.control
stop after $&step_limit
run
let last_s = time[length(time) - 1]
let points = length(time)
print last_s
print points
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(pwm_a) v(pwm_b) v(gp1) v(gn1) v(gp2) v(gn2) v(vdd) v(cft) v(cfb) v(sw) i(vp1_source) i(vp2_source) i(vn1_source) i(vn2_source) i(vdriver_vdd) i(vdriver_cft)
.endc
.end
