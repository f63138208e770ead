.subckt lo_driver lo gate_p gate_n vg_p vg_n frz_up frz_dn vdd vss

* tapered chain
* two stages keep the polarity. A fan-out of 2.5 lets the output reach the rail within
* the 117 ps pulse at ss_hot, where a fan-out of 5 peaked at 0.67 V
xp1 mid lo vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xn1 mid lo vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xp2 drv mid vdd vdd sg13_lv_pmos w=30u l=0.13u ng=10
xn2 drv mid vss vss sg13_lv_nmos w=15u l=0.13u ng=6

* coupling, one per gate
* 0.75 pF: ten times the switch gate, so about 90% of the swing reaches it
* top plate on the gate, so the bottom plate's substrate capacitance loads the driver instead
xcc_p gate_p drv cap_cmim w=22.3u l=22.3u
xcc_n gate_n drv cap_cmim w=22.3u l=22.3u

* gate bias
* 20 kohm rhigh: rb x cc near 15 ns puts the high-pass corner near 10 MHz, far below the lo
xrb_p gate_p vg_p vss rhigh w=0.5u l=6.1u
xrb_n gate_n vg_n vss rhigh w=0.5u l=6.1u

* freeze pull devices
* 2u pmos: about 1 kohm against the 20 kohm rb, so a held gate sits within 30 mV of vdd
xpinv frz_up_b frz_up vdd vdd sg13_lv_pmos w=1u l=0.13u
xninv frz_up_b frz_up vss vss sg13_lv_nmos w=0.5u l=0.13u
xpup_p gate_p frz_up_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xpup_n gate_n frz_up_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xpdn_p gate_p frz_dn vss vss sg13_lv_nmos w=1u l=0.13u
xpdn_n gate_n frz_dn vss vss sg13_lv_nmos w=1u l=0.13u

.ends lo_driver
