* Replica driver, reference ladder and comparator input

.subckt replica_driver
+ zq_up0 zq_up1 zq_up2 zq_up3 zq_up4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4
+ dac_msb0 dac_msb1 dac_msb2 dac_msb3 dac_msb4 dac_msb5 dac_lsb0 dac_lsb1 dac_lsb2 dac_lsb3 dac_lsb4 dac_lsb5
+ replica_state0 replica_state1 replica_swap replica_mode0 replica_mode1 enable
+ level_source ladder_scale0 ladder_scale1 ladder_scale2 ladder_scale3 ladder_scale4 ladder_scale5
+ iref rext txp txn comparator_p comparator_n vdd vss

* Code complements
xcode_up zq_up0 zq_up1 zq_up2 zq_up3 zq_up4 zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 vdd vss code_buffer
xcode_down zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 zd_n0 zd_n1 zd_n2 zd_n3 zd_n4 vdd vss code_buffer

* Mode and state decode
* With level_source high, mode 11 reads the main pads instead of the replica's outputs.
* The replica keeps following the state, so its arms load the taps as in its own pass.
xcontrol enable replica_mode0 replica_mode1 replica_state0 replica_state1 replica_swap level_source
+ gate_rext gate_copy gate_p_msb gate_n_msb gate_p_lsb gate_n_lsb
+ select_null select_null_n select_up select_up_n select_down select_down_n
+ select_outer select_outer_n select_inner select_inner_n select_middle select_middle_n
+ select_pad_outer select_pad_outer_n select_pad_inner select_pad_inner_n
+ swap swap_n enable_n levels vdd vss replica_control

* Level replica, one eighth of each side's 48 legs
* A leg's gate low turns its pull-up on. Every gate is high outside mode 11, so both
* outputs sit at vss and the load carries no current.
xleg_p_msb gate_p_msb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 replica_p vdd vss sst_leg mult=4
xleg_p_lsb gate_p_lsb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 replica_p vdd vss sst_leg mult=2
xleg_n_msb gate_n_msb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 replica_n vdd vss sst_leg mult=4
xleg_n_lsb gate_n_lsb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 replica_n vdd vss sst_leg mult=2

* Floating load, 400 ohm a side on the zq codes
xload replica_p replica_n zq_up0 zq_up1 zq_up2 zq_up3 zq_up4 zu_n0 zu_n1 zu_n2 zu_n3 zu_n4
+ zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 zd_n0 zd_n1 zd_n2 zd_n3 zd_n4 vdd vss replica_load

* Injection, one eighth, steered like the legs
* Its bias is the main DAC's shared gate bias on iref, so it draws nothing from iref.
xinject_msb iref dac_msb0 dac_msb1 dac_msb2 dac_msb3 dac_msb4 dac_msb5 levels gate_p_msb gate_n_msb
+ replica_p replica_n vdd vss replica_injection_dac mult=2
xinject_lsb iref dac_lsb0 dac_lsb1 dac_lsb2 dac_lsb3 dac_lsb4 dac_lsb5 levels gate_p_lsb gate_n_lsb
+ replica_p replica_n vdd vss replica_injection_dac

* Pull-up against rext in mode 01
* Outside mode 01 the leg's pull-down holds rext at vss, so rext carries no current.
xleg_rext gate_rext zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 rext vdd vss sst_leg mult=6

* Pull-down against a pull-up copy in mode 10
xleg_down vdd zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 down_node vdd vss sst_leg mult=6
xleg_copy gate_copy zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 zq_down4 down_node vdd vss sst_leg mult=6

* Targets, scaled about the middle by the ladder scale, and comparator inputs
* The pad arms stay on txp and txn in mission, 200 kohm each to the averaging nodes.
xladder enable ladder_scale0 ladder_scale1 ladder_scale2 ladder_scale3 ladder_scale4 ladder_scale5
+ outer_high inner_high middle inner_low outer_low vdd vss reference_ladder
xinput replica_p replica_n outer_high outer_low inner_high inner_low middle rext down_node
+ select_null select_null_n select_up select_up_n select_down select_down_n
+ select_outer select_outer_n select_inner select_inner_n select_middle select_middle_n
+ swap swap_n enable_n txp txn select_pad_outer select_pad_outer_n select_pad_inner select_pad_inner_n
+ comparator_p comparator_n vdd vss comparator_input
.ends replica_driver
