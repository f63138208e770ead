.subckt bias vdd vss vcm vgb ib_lna ib_tia_i ib_tia_q iu_i iu_q

* beta multiplier
* eight 2.5u/2u units: vsg near 0.6 V at 25 uA, long for low clm without cascodes
xmp_ref ref_top vbp vdd vdd sg13_lv_pmos w=2.5u l=2u m=8
xmp_dio vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=2u m=8
* zero-volt ammeter in the reference branch
vsense_ref ref_top vbn 0
* four 5u/4u units: moderate inversion at 25 uA
xmn_dio vbn vbn vss vss sg13_lv_nmos w=5u l=4u m=4
* sixteen units, ratio k = 4
xmn_deg vbp vbn deg vss sg13_lv_nmos w=5u l=4u m=16
* 3.9 kohm: sets about 25 uA at tt
xr_deg deg vss vss rppd w=2u l=30u

* start-up
* 0.3u/30u: weak pull-up, below 1 uA once running
xmp_st_pull start vss vdd vdd sg13_lv_pmos w=0.3u l=30u
* 2u/1u: holds start low against the pull-up when vbn is up
xmn_st_sense start vbn vss vss sg13_lv_nmos w=2u l=1u
* 1u/0.5u: kicks current from vbp into vbn from the all-zero state
xmn_st_kick vbp start vbn vss sg13_lv_nmos w=1u l=0.5u

* output mirrors
* 16 units of 2.5u/2u pmos, 50 uA
xmp_lna ib_lna vbp vdd vdd sg13_lv_pmos w=2.5u l=2u m=16
* 8 units of 5u/4u nmos each, 50 uA
xmn_tia_i ib_tia_i vbn vss vss sg13_lv_nmos w=5u l=4u m=8
xmn_tia_q ib_tia_q vbn vss vss sg13_lv_nmos w=5u l=4u m=8

* supply ladder
* six equal 50 kohm segments, taps at vdd/3 and vdd/6, about 4 uA
xr_lad1 vdd lad5 vss rppd w=1u l=190u
xr_lad2 lad5 lad4 vss rppd w=1u l=190u
xr_lad3 lad4 lad3 vss rppd w=1u l=190u
xr_lad4 lad3 ref_cm vss rppd w=1u l=190u
xr_lad5 ref_cm ref_lo vss rppd w=1u l=190u
xr_lad6 ref_lo vss vss rppd w=1u l=190u

* vcm buffer
* 2.5u/2u pmos unit, 3.1 uA tail
xmp_cm_tail cm_tail vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
* 8u/1u: weak inversion, vsg near 0.45 V leaves tail headroom at 1.08 V
xmp_cm_in1 cm_mir ref_cm cm_tail vdd sg13_lv_pmos w=8u l=1u
xmp_cm_in2 vcm_amp vcm cm_tail vdd sg13_lv_pmos w=8u l=1u
* 2u/2u: long mirror for gain
xmn_cm_mir1 cm_mir cm_mir vss vss sg13_lv_nmos w=2u l=2u
xmn_cm_mir2 vcm_amp cm_mir vss vss sg13_lv_nmos w=2u l=2u
* zero-volt loop-break probe, amplifier side first
vprobe_vcm vcm_amp vcm 0
* 5 pF: dominant pole at the output
xc_vcm vcm vss cap_cmim w=57.7u l=57.7u

* gate bias vgb = i_ref x r_gb + replica vgs
* the replica source follows one reference unit through r_gb, which rises with temperature as the
* replica's threshold falls, so vgb holds over temperature and supply and the gate peak stays
* below 1.6 V with a slow nmos at -30 C and 1.32 V
* the replica is diode connected because at vds near 1 V dibl would pull its vt about 35 mV below a switch's
* 2.5u/2u pmos unit, 3.1 uA at tt
xmp_gb_ref ref_gb vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
* 205u (54 kohm at tt): 0.19 V at ss_hot, where vgb keeps its vdd/6 value
xr_gb_ref ref_gb vss vss rppd w=1u l=205u
* 4u/0.13u: one tenth of a mixer switch at 100 nA per square
xmn_rep vgb vgb rep_src vss sg13_lv_nmos w=4u l=0.13u
* 2.5u/4u: half an nmos unit, 3.1 uA
xmn_rep_sink rep_src vbn vss vss sg13_lv_nmos w=2.5u l=4u
* same amplifier as the vcm buffer, with an nmos output stage
xmp_gb_tail gb_tail vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
* in1 takes the replica source (inverting through the second stage)
xmp_gb_in1 gb_mir rep_src gb_tail vdd sg13_lv_pmos w=8u l=1u
xmp_gb_in2 gb_out1 ref_gb gb_tail vdd sg13_lv_pmos w=8u l=1u
xmn_gb_mir1 gb_mir gb_mir vss vss sg13_lv_nmos w=2u l=2u
xmn_gb_mir2 gb_out1 gb_mir vss vss sg13_lv_nmos w=2u l=2u
* 8 pmos units, 25 uA pull-up, so the stage also sinks the 6.4 uA of both dacs
xmp_gb_load vgb_amp vbp vdd vdd sg13_lv_pmos w=2.5u l=2u m=8
* 16u/0.5u: gm near 0.5 mS for the load poles
xmn_gb_out vgb_amp gb_out1 vss vss sg13_lv_nmos w=16u l=0.5u
* miller compensation, 2.4 pF with a 5 kohm nulling resistor
xc_gb_comp gb_zero gb_out1 cap_cmim w=40u l=40u
xr_gb_zero vgb_amp gb_zero vss rppd w=1u l=20u
* zero-volt loop-break probe, amplifier side first
vprobe_vgb vgb_amp vgb 0

* dac reference currents
* vdd/6 forced across 50 kohm, 4 uA sunk from each iu pin
* amplifier as in the vcm buffer, with 4u-long mirrors for less systematic offset
xmp_vi_tail_i vi_tail_i vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
xmp_vi_in1_i vi_mir_i ref_lo vi_tail_i vdd sg13_lv_pmos w=8u l=1u
xmp_vi_in2_i vi_gate_i vi_src_i vi_tail_i vdd sg13_lv_pmos w=8u l=1u
xmn_vi_mir1_i vi_mir_i vi_mir_i vss vss sg13_lv_nmos w=2u l=4u
xmn_vi_mir2_i vi_gate_i vi_mir_i vss vss sg13_lv_nmos w=2u l=4u
* 1 pF: dominant pole at the pass gate
xc_vi_i vi_gate_i vss cap_cmim w=26u l=26u
* 20u/1u: weak inversion keeps the gate inside the amplifier swing
xmn_vi_pass_i iu_i vi_gate_i vi_src_i vss sg13_lv_nmos w=20u l=1u
* same segment as the ladder, so iu tracks vdd/6 over one unit
xr_vi_i vi_src_i vss vss rppd w=1u l=190u

xmp_vi_tail_q vi_tail_q vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
xmp_vi_in1_q vi_mir_q ref_lo vi_tail_q vdd sg13_lv_pmos w=8u l=1u
xmp_vi_in2_q vi_gate_q vi_src_q vi_tail_q vdd sg13_lv_pmos w=8u l=1u
xmn_vi_mir1_q vi_mir_q vi_mir_q vss vss sg13_lv_nmos w=2u l=4u
xmn_vi_mir2_q vi_gate_q vi_mir_q vss vss sg13_lv_nmos w=2u l=4u
xc_vi_q vi_gate_q vss cap_cmim w=26u l=26u
xmn_vi_pass_q iu_q vi_gate_q vi_src_q vss sg13_lv_nmos w=20u l=1u
xr_vi_q vi_src_q vss vss rppd w=1u l=190u

* wire loads
xcw_vbn vbn vss cparasitic c=30f
xcw_vbp vbp vss cparasitic c=30f
xcw_vcm vcm vss cparasitic c=50f
xcw_vgb vgb vss cparasitic c=50f
xcw_lna ib_lna vss cparasitic c=30f
xcw_tia_i ib_tia_i vss cparasitic c=30f
xcw_tia_q ib_tia_q vss cparasitic c=30f
xcw_iu_i iu_i vss cparasitic c=20f
xcw_iu_q iu_q vss cparasitic c=20f
* the gate bias reference runs from its resistor to the amplifier's input, a short wire like iu
xcw_ref_gb ref_gb vss cparasitic c=20f
.ends bias
