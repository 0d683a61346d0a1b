OLATS front-end settling against its DC values
* ----------------------------------------------------------------------------
* fe_tran.sp    front-end node error at the end of every phase
* ----------------------------------------------------------------------------

.include ../cells/olats_bias.spice
.include ../cells/olats_fe.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* The controls follow the decode at 1.024 MHz with dq = 0 0 1 1 0 1 from 4 us,
* after a wake in the phase-1 state. dq moves 3 ns before af, as it does
* behind the decision register, so B sees the same short glitches as in the
* macro. The dc values serve the reference runs, which hold one state
* (af_dc, dq_dc) each.

.param af_dc=1 dq_dc=0

VDD   vdd    0 {vdd}
VLOAD vddl   0 {vdd}
VPD   pd_src 0 dc {vddd} pwl(0 0 0.5u 0 0.5002u {vddd})
RPD   pd_src pd_n 300

VUA1  ua1_s  0 dc {vddd*af_dc*dq_dc} pwl(
+ 0 0  5.952u 0  5.9522u {vddd}  6.44u {vddd}
+ 6.4402u 0  6.928u 0  6.9282u {vddd}  7.416u {vddd}
+ 7.4162u 0  8.88u 0  8.8802u {vddd}  9.368u {vddd}
+ 9.3682u 0)
RUA1  ua1_s  ua1_n 300

VUA7  ua7_s  0 dc {vddd*af_dc} pwl(
+ 0 {vddd}  4.488u {vddd}  4.4882u 0  4.976u 0
+ 4.9762u {vddd}  5.464u {vddd}  5.4642u 0  5.952u 0
+ 5.9522u {vddd}  6.44u {vddd}  6.4402u 0  6.928u 0
+ 6.9282u {vddd}  7.416u {vddd}  7.4162u 0  7.904u 0
+ 7.9042u {vddd}  8.392u {vddd}  8.3922u 0  8.88u 0
+ 8.8802u {vddd}  9.368u {vddd}  9.3682u 0)
RUA7  ua7_s  ua7_n 300

VGA   ga_s   0 dc {vddd*af_dc*dq_dc} pwl(
+ 0 0  5.952u 0  5.9522u {vddd}  6.44u {vddd}
+ 6.4402u 0  6.928u 0  6.9282u {vddd}  7.416u {vddd}
+ 7.4162u 0  8.88u 0  8.8802u {vddd}  9.368u {vddd}
+ 9.3682u 0)
RGA   ga_s   ga 300

VUB1  ub1_s  0 dc {vddd*(1-af_dc)*dq_dc} pwl(
+ 0 0  5.949u 0  5.9492u {vddd}  5.952u {vddd}
+ 5.9522u 0  6.44u 0  6.4402u {vddd}  6.928u {vddd}
+ 6.9282u 0  7.416u 0  7.4162u {vddd}  7.901u {vddd}
+ 7.9012u 0  8.877u 0  8.8772u {vddd}  8.88u {vddd}
+ 8.8802u 0  9.368u 0  9.3682u {vddd})
RUB1  ub1_s  ub1_n 300

VUB7  ub7_s  0 dc {vddd*(1-af_dc)} pwl(
+ 0 0  4.488u 0  4.4882u {vddd}  4.976u {vddd}
+ 4.9762u 0  5.464u 0  5.4642u {vddd}  5.952u {vddd}
+ 5.9522u 0  6.44u 0  6.4402u {vddd}  6.928u {vddd}
+ 6.9282u 0  7.416u 0  7.4162u {vddd}  7.904u {vddd}
+ 7.9042u 0  8.392u 0  8.3922u {vddd}  8.88u {vddd}
+ 8.8802u 0  9.368u 0  9.3682u {vddd})
RUB7  ub7_s  ub7_n 300

VGB   gb_s   0 dc {vddd*(1-af_dc)*dq_dc} pwl(
+ 0 0  5.949u 0  5.9492u {vddd}  5.952u {vddd}
+ 5.9522u 0  6.44u 0  6.4402u {vddd}  6.928u {vddd}
+ 6.9282u 0  7.416u 0  7.4162u {vddd}  7.901u {vddd}
+ 7.9012u 0  8.877u 0  8.8772u {vddd}  8.88u {vddd}
+ 8.8802u 0  9.368u 0  9.3682u {vddd})
RGB   gb_s   gb 300

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
* The capacitors stand in for the first integrator's sampling capacitors. The
* wire loads on vbp, vbpo and ibp are those of olats_mod and the drawn first
* integrator, the only other loads of these nets in the macro.

XBIAS vdd 0 pd_n ibp vbp vbpo olats_bias
XFE   vdd 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe
XCA   a 0 cap_cmim w=20.4u l=20.4u
XCB   b 0 cap_cmim w=20.4u l=20.4u
XWA   a 0 cparasitic c=10f
XWB   b 0 cparasitic c=10f

XWP   vbp  0 cparasitic c=6f    $ olats_mod
XWO   vbpo 0 cparasitic c=33f   $ olats_mod 6 fF, first-integrator routing 27 fF by its extraction
XWN   ibp 0 cparasitic c=4f    $ olats_mod

* ----------------------------------------------------------------------------
* Opamp sources on vbpo
* ----------------------------------------------------------------------------
* The four opamp halves of the two integrators put 30 units on vbpo, a tail
* and an output source each, whose drains step at every phase edge. Their
* kick reaches vbp only through the bias core. Each
* drain is driven through about the impedance of its node by the waveform
* that it has in the macro (bench top's circuit at tt, extracted first
* integrator), one measured cycle for each decision, laid on this bench's
* phases and decisions. The outputs are scaled with vdd, as the reset level
* is, and the tails keep their tt levels. The devices run from their own
* supply, so that VDD still feeds only the bias and the front end.

XT1P  tail1p vbpo vddl vddl sg13_lv_pmos w=5u  l=4u   $ tail of olats_ota, 2.5 units
XT1N  tail1n vbpo vddl vddl sg13_lv_pmos w=5u  l=4u
XT2P  tail2p vbpo vddl vddl sg13_lv_pmos w=5u  l=4u
XT2N  tail2n vbpo vddl vddl sg13_lv_pmos w=5u  l=4u
XO1P  out1p  vbpo vddl vddl sg13_lv_pmos w=10u l=4u   $ output source of olats_ota, 5 units
XO1N  out1n  vbpo vddl vddl sg13_lv_pmos w=10u l=4u
XO2P  out2p  vbpo vddl vddl sg13_lv_pmos w=10u l=4u
XO2N  out2n  vbpo vddl vddl sg13_lv_pmos w=10u l=4u

RT1P  tail1p_s tail1p 7k   $ 1/gm of the two pair devices at the tail
RT1N  tail1n_s tail1n 7k
RT2P  tail2p_s tail2p 7k
RT2N  tail2n_s tail2n 7k

EO1P  out1p_s 0 out1p_tt 0 {vdd/1.2}
EO1N  out1n_s 0 out1n_tt 0 {vdd/1.2}
EO2P  out2p_s 0 out2p_tt 0 {vdd/1.2}
EO2N  out2n_s 0 out2n_tt 0 {vdd/1.2}
RO1P  out1p_s out1p 5k   $ 1/gm of the output inverter, 10 uA
RO1N  out1n_s out1n 5k
RO2P  out2p_s out2p 5k
RO2N  out2n_s out2n 5k

* Measured drain waveforms. Until the first phase 2 at 4.488 us each drain
* holds its level at the end of phase 1. Cycles from 4.976 us follow
* dq = 0 1 1 0 1 0. Points lie within 10 mV of the measured waveform.

VO1P  out1p_tt 0 pwl(
+ 0n 0.8728  4488n 0.8728  4488.1n 0.8344  4491.3n 0.7864  4501.2n 0.7362
+ 4518.2n 0.5902  4528.3n 0.5240  4545.3n 0.4644  4571.3n 0.4230  4633.3n 0.4018
+ 4970.1n 0.3981  4970.2n 0.4242  4970.5n 0.6561  4970.6n 0.6993  4970.7n 0.7273
+ 4971.3n 0.7114  4972.7n 0.8367  4974.4n 0.8954  4976.1n 0.8962  4976.4n 0.8619
+ 5001.4n 0.9875  5016.4n 1.0214  5027.3n 1.0064  5060.3n 0.9025  5090.2n 0.8719
+ 5462.2n 0.8727  5465n 0.8145  5467.7n 0.7834  5478.2n 0.7290  5500.3n 0.5473
+ 5515.3n 0.4800  5534.3n 0.4395  5555.3n 0.4163  5625.4n 0.4011  5946.1n 0.3981
+ 5946.2n 0.4242  5946.6n 0.6753  5946.7n 0.7178  5946.8n 0.7312  5947.3n 0.7114
+ 5948.4n 0.8204  5949.3n 0.8676  5950.4n 0.8954  5952.1n 0.8962  5977.2n 1.0356
+ 5991.2n 1.0614  6002.1n 1.0465  6037.1n 0.9429  6067n 0.9130  6438.3n 0.9137
+ 6448.4n 0.8469  6463.3n 0.6837  6476.3n 0.5630  6489.3n 0.4792  6514.3n 0.4330
+ 6559.4n 0.4198  6922.1n 0.4168  6922.3n 0.4465  6922.6n 0.6913  6922.7n 0.7333
+ 6922.8n 0.7440  6923.4n 0.7247  6924.5n 0.8354  6925.4n 0.8804  6926.4n 0.9026
+ 6928n 0.9018  6928.1n 0.9282  6953.2n 1.0356  6967.2n 1.0614  6978.1n 1.0465
+ 7013.1n 0.9429  7043n 0.9130  7414.3n 0.9137  7424.4n 0.8469  7439.3n 0.6837
+ 7452.3n 0.5630  7465.3n 0.4792  7488.3n 0.4347  7530.4n 0.4201  7898.1n 0.4168
+ 7898.3n 0.4465  7898.6n 0.6724  7898.7n 0.7177  7899.4n 0.7247  7900.8n 0.8514
+ 7902.4n 0.9024  7904n 0.9018  7904.1n 0.8681  7904.4n 0.8619  7929.4n 0.9875
+ 7944.4n 1.0214  7955.3n 1.0064  7988.3n 0.9025  8018.2n 0.8719  8390.2n 0.8727
+ 8393n 0.8145  8395.7n 0.7834  8406.2n 0.7290  8427.3n 0.5538  8441.3n 0.4862
+ 8477.3n 0.4211  8533.3n 0.4021  8874.1n 0.3981  8874.2n 0.4242  8874.6n 0.6753
+ 8874.7n 0.7178  8874.8n 0.7312  8875.3n 0.7114  8876.4n 0.8204  8877.3n 0.8676
+ 8878.4n 0.8954  8880.1n 0.8962  8904.2n 1.0322  8918.2n 1.0612  8930.1n 1.0465
+ 8965.1n 0.9429  8995n 0.9130  9366.3n 0.9137  9375.6n 0.8540  9397.3n 0.6260
+ 9407.3n 0.5384  9415.3n 0.4881  9433.3n 0.4422  9467.4n 0.4218  9850.1n 0.4168
+ 9850.3n 0.4465  9850.6n 0.6724  9850.7n 0.7177  9851.4n 0.7247  9852.8n 0.8514
+ 9854.3n 0.9005  9856n 0.9018  9856.1n 0.8681  9856.4n 0.8619  9886.4n 1.0050
+ 9895.4n 1.0211  9903.4n 1.0155  9933.3n 0.9191  9951.3n 0.8851  10000n 0.8698)

VO1N  out1n_tt 0 pwl(
+ 0n 0.9158  4488n 0.9158  4488.1n 0.8915  4489.7n 0.8694  4499.2n 0.8197
+ 4516.2n 0.6649  4527.3n 0.5860  4542.3n 0.5244  4562.3n 0.4916  4605.3n 0.4777
+ 4970.1n 0.4757  4970.2n 0.4984  4970.6n 0.7190  4970.8n 0.7697  4971.3n 0.7613
+ 4972.7n 0.8691  4974.4n 0.9189  5002.4n 1.0373  5019.4n 1.0683  5032.3n 1.0504
+ 5068.3n 0.9442  5098.2n 0.9136  5462.2n 0.9158  5465.7n 0.8694  5475.2n 0.8197
+ 5496.3n 0.6329  5512.3n 0.5433  5538.3n 0.4916  5583.3n 0.4777  5946.1n 0.4757
+ 5946.2n 0.4984  5946.6n 0.7190  5946.8n 0.7697  5947.3n 0.7613  5948.7n 0.8691
+ 5950.4n 0.9189  5952.1n 0.9275  5952.4n 0.9120  5981.2n 1.0375  5996.2n 1.0648
+ 6008.1n 1.0491  6044.1n 0.9400  6074n 0.9082  6438.3n 0.9109  6439.3n 0.8964
+ 6440.7n 0.9034  6443.1n 0.8706  6472.3n 0.6238  6482.3n 0.5784  6494.3n 0.5635
+ 6922.1n 0.5571  6922.3n 0.5826  6922.6n 0.7738  6922.7n 0.8284  6923.3n 0.8120
+ 6924.8n 0.9118  6926.3n 0.9479  6928n 0.9585  6928.1n 0.9167  6928.4n 0.9120
+ 6955.2n 1.0308  6972.2n 1.0648  6984.1n 1.0491  7020.1n 0.9400  7050n 0.9082
+ 7414.3n 0.9109  7415.3n 0.8964  7416.7n 0.9034  7419.1n 0.8706  7447.3n 0.6302
+ 7456.3n 0.5845  7467.3n 0.5648  7898.1n 0.5571  7898.3n 0.5826  7898.6n 0.7738
+ 7898.7n 0.8284  7899.3n 0.8120  7900.8n 0.9118  7902.3n 0.9479  7904n 0.9585
+ 7904.1n 0.9297  7904.4n 0.9237  7930.4n 1.0373  7948.4n 1.0682  7960.3n 1.0504
+ 7996.3n 0.9442  8026.2n 0.9136  8390.2n 0.9158  8393.7n 0.8694  8403.2n 0.8197
+ 8424.3n 0.6329  8440.3n 0.5433  8466.3n 0.4916  8510.3n 0.4777  8874.1n 0.4757
+ 8874.2n 0.4984  8874.6n 0.7190  8874.8n 0.7697  8875.3n 0.7613  8876.7n 0.8691
+ 8878.4n 0.9189  8880.1n 0.9275  8880.4n 0.9120  8909.2n 1.0375  8923.2n 1.0645
+ 8936.1n 1.0491  8973.1n 0.9380  9002n 0.9082  9366.3n 0.9109  9367.3n 0.8964
+ 9368.7n 0.9034  9371.1n 0.8706  9378.3n 0.8190  9392.3n 0.6839  9401.3n 0.6176
+ 9411.3n 0.5758  9424.3n 0.5630  9850.1n 0.5571  9850.3n 0.5826  9850.6n 0.7738
+ 9850.7n 0.8284  9851.3n 0.8120  9852.8n 0.9118  9854.2n 0.9475  9856n 0.9585
+ 9856.1n 0.9297  9856.4n 0.9237  9874.4n 1.0076  9888.4n 1.0546  9898.4n 1.0682
+ 9907.3n 1.0613  9940.3n 0.9625  9957.3n 0.9296  10000n 0.9112)

VO2P  out2p_tt 0 pwl(
+ 0n 0.8858  4488n 0.8858  4488.1n 0.9174  4488.5n 0.9295  4489n 0.9144
+ 4489.2n 0.9287  4496.2n 0.9848  4504.2n 1.0324  4511.2n 1.0489  4518.2n 1.0377
+ 4547.3n 0.9330  4577.3n 0.8993  4965.3n 0.8935  4965.4n 0.9041  4969.6n 0.8948
+ 4969.8n 0.9091  4974.4n 0.8965  4974.6n 0.8556  4974.8n 0.9734  4974.9n 0.9980
+ 4975n 1.0082  4976.1n 0.9555  4976.4n 0.8868  4980n 0.8254  5002.4n 0.5779
+ 5018.4n 0.4429  5035.3n 0.3897  5452.7n 0.3951  5452.8n 0.3826  5453.1n 0.3951
+ 5457.8n 0.3909  5457.9n 0.7412  5458n 0.8275  5458.1n 0.6537  5458.2n 0.6170
+ 5459.2n 0.7622  5459.8n 0.8245  5460.7n 0.8737  5461.9n 0.9014  5462.3n 0.9047
+ 5462.7n 0.8795  5463n 0.8991  5464.5n 0.9295  5465n 0.9144  5465.2n 0.9287
+ 5473.2n 0.9917  5481.2n 1.0365  5487.2n 1.0489  5494.2n 1.0377  5523.3n 0.9330
+ 5553.3n 0.8993  5941.3n 0.8935  5941.4n 0.9041  5945.6n 0.8948  5945.8n 0.9091
+ 5950.4n 0.8965  5950.6n 0.8556  5950.8n 0.9734  5950.9n 0.9980  5951n 1.0082
+ 5952.1n 0.9555  5952.4n 0.9490  5952.6n 0.9428  5958.8n 0.8253  5984.2n 0.5629
+ 5999.2n 0.4744  6019.1n 0.4411  6428.7n 0.4503  6428.8n 0.4378  6429.1n 0.4503
+ 6433.8n 0.4461  6433.9n 0.5654  6434n 0.8631  6434.1n 0.7382  6434.2n 0.6525
+ 6435.1n 0.7887  6435.6n 0.8404  6436.6n 0.8911  6437.8n 0.9198  6438.3n 0.9249
+ 6438.8n 0.8994  6440.6n 0.9499  6441n 0.9327  6441.3n 0.9473  6443.9n 0.9697
+ 6453.3n 1.0335  6463.3n 1.0637  6470.3n 1.0530  6490.3n 0.9759  6505.3n 0.9392
+ 6552.4n 0.9112  6917.4n 0.9099  6917.5n 0.9206  6921.7n 0.9114  6921.8n 0.9249
+ 6926.3n 0.9123  6926.4n 0.9086  6926.6n 0.8814  6926.8n 1.0001  6927n 1.0255
+ 6928n 0.9797  6928.1n 0.9902  6928.4n 0.9490  6928.6n 0.9428  6934.2n 0.8340
+ 6955.2n 0.6082  6970.2n 0.4953  6987.1n 0.4470  7404.7n 0.4503  7404.8n 0.4378
+ 7405.1n 0.4503  7409.8n 0.4461  7409.9n 0.5654  7410n 0.8631  7410.1n 0.7382
+ 7410.2n 0.6525  7411.1n 0.7887  7411.6n 0.8404  7412.6n 0.8911  7413.8n 0.9198
+ 7414.3n 0.9249  7414.8n 0.8994  7416.6n 0.9499  7417n 0.9327  7417.3n 0.9473
+ 7419.9n 0.9697  7429.3n 1.0335  7439.3n 1.0637  7446.3n 1.0530  7466.3n 0.9759
+ 7481.3n 0.9392  7528.4n 0.9112  7893.4n 0.9099  7893.5n 0.9206  7897.7n 0.9114
+ 7897.8n 0.9249  7902.3n 0.9123  7902.4n 0.9086  7902.6n 0.8814  7902.8n 1.0001
+ 7903n 1.0255  7904n 0.9797  7904.1n 0.9337  7904.4n 0.8868  7907.3n 0.8368
+ 7926.4n 0.6194  7937.4n 0.5103  7945.4n 0.4488  7953.4n 0.4122  7963.3n 0.3897
+ 8380.7n 0.3951  8380.8n 0.3826  8381.1n 0.3951  8385.8n 0.3909  8385.9n 0.7412
+ 8386n 0.8275  8386.1n 0.6537  8386.2n 0.6170  8387n 0.7371  8387.7n 0.8144
+ 8388.7n 0.8737  8389.8n 0.9007  8390.3n 0.9047  8390.7n 0.8795  8391n 0.8991
+ 8392.5n 0.9295  8393n 0.9144  8393.2n 0.9283  8396.1n 0.9536  8406.2n 1.0226
+ 8414.2n 1.0484  8422.2n 1.0377  8451.3n 0.9330  8481.3n 0.8993  8869.3n 0.8935
+ 8869.4n 0.9041  8873.6n 0.8948  8873.8n 0.9091  8878.4n 0.8965  8878.6n 0.8556
+ 8878.8n 0.9734  8878.9n 0.9980  8879n 1.0082  8880.1n 0.9555  8880.4n 0.9490
+ 8880.6n 0.9428  8886.8n 0.8253  8911.2n 0.5714  8925.2n 0.4819  8944.1n 0.4425
+ 9356.7n 0.4503  9356.8n 0.4378  9357.1n 0.4503  9361.8n 0.4461  9361.9n 0.5654
+ 9362n 0.8631  9362.1n 0.7382  9362.2n 0.6525  9363.1n 0.7887  9363.6n 0.8404
+ 9364.6n 0.8911  9365.8n 0.9198  9366.3n 0.9249  9366.8n 0.8994  9368.6n 0.9499
+ 9369n 0.9327  9369.3n 0.9473  9371.9n 0.9697  9381.3n 1.0335  9391.3n 1.0637
+ 9398.3n 1.0530  9418.3n 0.9759  9433.3n 0.9392  9480.4n 0.9112  9845.4n 0.9099
+ 9845.5n 0.9206  9849.7n 0.9114  9849.8n 0.9249  9854.3n 0.9123  9854.4n 0.9086
+ 9854.6n 0.8814  9854.8n 1.0001  9855n 1.0255  9856n 0.9797  9856.1n 0.9337
+ 9856.4n 0.8868  9861.7n 0.8009  9887.4n 0.5287  9901.4n 0.4277  9911.3n 0.3965
+ 9923.3n 0.3831  10000n 0.3953)

VO2N  out2n_tt 0 pwl(
+ 0n 0.8939  4488n 0.8939  4488.1n 0.9240  4488.5n 0.9361  4489n 0.9210
+ 4489.2n 0.9352  4496.2n 0.9910  4504.2n 1.0380  4511.2n 1.0543  4518.2n 1.0434
+ 4547.3n 0.9396  4577.3n 0.9056  4965.3n 0.8995  4965.4n 0.9102  4969.6n 0.9009
+ 4969.8n 0.9151  4974.4n 0.9026  4974.6n 0.8639  4974.8n 0.9866  4974.9n 1.0127
+ 4975n 1.0249  4976.1n 0.9802  4976.4n 0.9153  4980.8n 0.8273  5002.4n 0.5888
+ 5018.4n 0.4563  5036.3n 0.4027  5452.7n 0.4151  5452.8n 0.4026  5453.1n 0.4152
+ 5457.8n 0.4109  5457.9n 0.7603  5458n 0.8447  5458.1n 0.6695  5458.2n 0.6326
+ 5459n 0.7515  5459.7n 0.8259  5460.7n 0.8824  5461.8n 0.9080  5462.3n 0.9118
+ 5462.7n 0.8865  5463n 0.9060  5464.5n 0.9361  5465n 0.9210  5465.2n 0.9352
+ 5473.2n 0.9978  5481.2n 1.0421  5487.2n 1.0543  5494.2n 1.0434  5523.3n 0.9396
+ 5553.3n 0.9056  5941.3n 0.8995  5941.4n 0.9102  5945.6n 0.9009  5945.8n 0.9151
+ 5950.4n 0.9026  5950.6n 0.8639  5950.8n 0.9866  5950.9n 1.0127  5951n 1.0249
+ 5952.1n 0.9802  5952.4n 0.9177  5956.7n 0.8416  5971.2n 0.6818  5982.2n 0.5787
+ 5990.2n 0.5266  5998.2n 0.4968  6021.1n 0.4689  6107n 0.4977  6428.7n 0.4985
+ 6428.8n 0.4860  6429.1n 0.4985  6433.8n 0.4943  6433.9n 0.8327  6434n 0.9053
+ 6434.1n 0.7760  6434.2n 0.6888  6435n 0.7992  6435.6n 0.8665  6436.6n 0.9115
+ 6437.7n 0.9355  6438.3n 0.9414  6438.8n 0.9160  6440.6n 0.9656  6441n 0.9484
+ 6441.3n 0.9623  6443.1n 0.9782  6451.3n 1.0354  6462.3n 1.0756  6470.3n 1.0663
+ 6501.3n 0.9628  6532.4n 0.9303  6917.4n 0.9248  6917.5n 0.9355  6921.7n 0.9263
+ 6921.8n 0.9396  6926.3n 0.9271  6926.4n 0.9235  6926.6n 0.8956  6926.8n 1.0094
+ 6927n 1.0385  6928n 1.0090  6928.1n 0.9621  6928.4n 0.9177  6932.7n 0.8416
+ 6947.2n 0.6818  6958.2n 0.5787  6966.2n 0.5266  6974.2n 0.4968  6997.1n 0.4689
+ 7083n 0.4977  7404.7n 0.4985  7404.8n 0.4860  7405.1n 0.4985  7409.8n 0.4943
+ 7409.9n 0.8327  7410n 0.9053  7410.1n 0.7760  7410.2n 0.6888  7411n 0.7992
+ 7411.6n 0.8665  7412.6n 0.9115  7413.8n 0.9370  7414.3n 0.9414  7414.8n 0.9160
+ 7416.6n 0.9655  7417n 0.9484  7417.3n 0.9628  7419.9n 0.9848  7429.3n 1.0467
+ 7440.3n 1.0761  7476.3n 0.9649  7508.4n 0.9303  7893.4n 0.9248  7893.5n 0.9355
+ 7897.7n 0.9263  7897.8n 0.9396  7902.3n 0.9271  7902.4n 0.9235  7902.6n 0.8956
+ 7902.8n 1.0094  7903n 1.0385  7904n 1.0090  7904.1n 0.9628  7904.4n 0.9153
+ 7909.2n 0.8204  7938.4n 0.5131  7946.4n 0.4563  7954.4n 0.4238  7979.3n 0.3943
+ 8063.1n 0.4145  8380.7n 0.4151  8380.8n 0.4026  8381.1n 0.4152  8385.8n 0.4109
+ 8385.9n 0.7603  8386n 0.8447  8386.1n 0.6695  8386.2n 0.6326  8387n 0.7515
+ 8387.7n 0.8259  8388.7n 0.8824  8389.8n 0.9080  8390.3n 0.9118  8390.7n 0.8865
+ 8391n 0.9060  8392.5n 0.9361  8393n 0.9210  8393.2n 0.9352  8401.2n 0.9978
+ 8409.2n 1.0421  8415.2n 1.0543  8422.2n 1.0434  8451.3n 0.9396  8481.3n 0.9056
+ 8869.3n 0.8995  8869.4n 0.9102  8873.6n 0.9009  8873.8n 0.9151  8878.4n 0.9026
+ 8878.6n 0.8639  8878.8n 0.9866  8878.9n 1.0127  8879n 1.0249  8880.1n 0.9802
+ 8880.4n 0.9177  8884.7n 0.8416  8908.2n 0.5954  8922.2n 0.5095  8942.1n 0.4709
+ 9035.9n 0.4978  9356.7n 0.4985  9356.8n 0.4860  9357.1n 0.4985  9361.8n 0.4943
+ 9361.9n 0.8327  9362n 0.9053  9362.1n 0.7760  9362.2n 0.6888  9363n 0.7992
+ 9363.6n 0.8665  9364.6n 0.9115  9365.8n 0.9370  9366.3n 0.9414  9366.8n 0.9160
+ 9368.6n 0.9655  9369n 0.9484  9369.3n 0.9628  9371.9n 0.9848  9381.3n 1.0467
+ 9392.3n 1.0761  9428.3n 0.9649  9460.4n 0.9303  9845.4n 0.9248  9845.5n 0.9355
+ 9849.7n 0.9263  9849.8n 0.9396  9854.3n 0.9271  9854.4n 0.9235  9854.6n 0.8956
+ 9854.8n 1.0094  9855n 1.0385  9856n 1.0090  9856.1n 0.9628  9856.4n 0.9153
+ 9862.3n 0.8057  9887.4n 0.5399  9901.4n 0.4417  9912.3n 0.4092  9926.3n 0.3949
+ 10000n 0.4137)

VT1P  tail1p_s 0 pwl(
+ 0n 0.5191  4488n 0.5191  4488.1n 0.5610  4488.7n 0.5780  4489n 0.5441
+ 4490.9n 0.5574  4500.2n 0.5572  4585.3n 0.5222  4971.2n 0.5154  4974.5n 0.5198
+ 4974.9n 0.5322  4976.1n 0.5129  4976.4n 0.4851  4977.5n 0.5074  4980.4n 0.5173
+ 5016.4n 0.5423  5095.2n 0.5197  5462.1n 0.5190  5462.9n 0.5528  5464.3n 0.5621
+ 5464.7n 0.5780  5465n 0.5441  5466.9n 0.5574  5476.2n 0.5572  5561.3n 0.5222
+ 5947.2n 0.5154  5950.5n 0.5198  5950.9n 0.5322  5952.1n 0.5127  5952.4n 0.4902
+ 5953.6n 0.5118  5956.3n 0.5206  5990.2n 0.5419  6073n 0.5198  6438.1n 0.5189
+ 6439n 0.5559  6440.4n 0.5636  6440.7n 0.5817  6441n 0.5423  6443.1n 0.5587
+ 6455.3n 0.5577  6517.3n 0.5232  6923.2n 0.5152  6926.4n 0.5182  6926.9n 0.5339
+ 6928.1n 0.5127  6928.4n 0.4902  6929.6n 0.5118  6932.3n 0.5206  6966.2n 0.5419
+ 7049n 0.5198  7414.1n 0.5189  7415n 0.5559  7416.4n 0.5636  7416.7n 0.5817
+ 7417n 0.5423  7419.1n 0.5587  7430.3n 0.5580  7505.4n 0.5215  7899.2n 0.5152
+ 7902.4n 0.5182  7902.9n 0.5339  7904n 0.5146  7904.4n 0.4851  7905.5n 0.5074
+ 7908.4n 0.5173  7944.4n 0.5423  8023.2n 0.5197  8390.1n 0.5190  8390.9n 0.5528
+ 8392.3n 0.5621  8392.7n 0.5780  8393n 0.5441  8394.9n 0.5574  8404.2n 0.5572
+ 8489.3n 0.5222  8875.2n 0.5154  8878.5n 0.5198  8878.9n 0.5322  8880.1n 0.5127
+ 8880.4n 0.4902  8881.6n 0.5118  8884.3n 0.5206  8918.2n 0.5419  9001n 0.5198
+ 9366.1n 0.5189  9367n 0.5559  9368.4n 0.5636  9368.7n 0.5817  9369n 0.5423
+ 9371.1n 0.5587  9382.3n 0.5580  9457.4n 0.5215  9851.2n 0.5152  9854.4n 0.5182
+ 9854.9n 0.5339  9856n 0.5146  9856.4n 0.4851  9857.5n 0.5074  9860n 0.5168
+ 9891.4n 0.5415  10000n 0.5193)

VT1N  tail1n_s 0 pwl(
+ 0n 0.5191  4488n 0.5191  4488.1n 0.5600  4488.6n 0.5748  4489n 0.5419
+ 4490.6n 0.5574  4499.2n 0.5572  4578.3n 0.5213  4971.2n 0.5142  4974.5n 0.5196
+ 4974.9n 0.5323  4976.1n 0.5144  4976.4n 0.4887  4977.8n 0.5133  4980.4n 0.5204
+ 5019.4n 0.5423  5103.2n 0.5193  5462.1n 0.5189  5463n 0.5516  5464.6n 0.5748
+ 5465n 0.5419  5466.6n 0.5574  5475.2n 0.5572  5554.3n 0.5213  5947.2n 0.5142
+ 5950.5n 0.5196  5950.9n 0.5323  5952.1n 0.5144  5952.5n 0.4893  5953.7n 0.5112
+ 5956.7n 0.5194  5997.2n 0.5423  6079n 0.5194  6438.1n 0.5189  6439n 0.5542
+ 6440.4n 0.5633  6440.7n 0.5813  6441n 0.5429  6443.1n 0.5578  6452.3n 0.5572
+ 6492.3n 0.5226  6923.2n 0.5140  6926.4n 0.5178  6926.9n 0.5339  6928.1n 0.5118
+ 6928.5n 0.4893  6929.7n 0.5112  6932.7n 0.5194  6973.2n 0.5423  7055n 0.5194
+ 7414.1n 0.5189  7415n 0.5542  7416.4n 0.5633  7416.7n 0.5813  7417n 0.5429
+ 7419.1n 0.5578  7428.3n 0.5572  7468.3n 0.5226  7899.2n 0.5140  7902.4n 0.5178
+ 7902.9n 0.5339  7904.1n 0.5123  7904.4n 0.4887  7905.8n 0.5133  7908.4n 0.5204
+ 7947.4n 0.5423  8031.2n 0.5193  8390.1n 0.5189  8391n 0.5516  8392.6n 0.5748
+ 8393n 0.5419  8394.6n 0.5574  8403.2n 0.5572  8482.3n 0.5213  8875.2n 0.5142
+ 8878.5n 0.5196  8878.9n 0.5323  8880.1n 0.5144  8880.5n 0.4893  8881.7n 0.5112
+ 8884.7n 0.5194  8925.2n 0.5423  9007n 0.5194  9366.1n 0.5189  9367n 0.5542
+ 9368.4n 0.5633  9368.7n 0.5813  9369n 0.5429  9371.1n 0.5578  9379.3n 0.5576
+ 9424.3n 0.5220  9851.2n 0.5140  9854.4n 0.5178  9854.9n 0.5339  9856.1n 0.5123
+ 9856.4n 0.4887  9857.5n 0.5106  9859.6n 0.5194  9892.4n 0.5413  10000n 0.5190)

VT2P  tail2p_s 0 pwl(
+ 0n 0.5154  4488n 0.5154  4488.6n 0.5380  4489n 0.5054  4489.9n 0.5222
+ 4493n 0.5315  4512.2n 0.5453  4586.3n 0.5224  4974.1n 0.5204  4974.4n 0.5238
+ 4974.7n 0.5888  4974.9n 0.5977  4976.1n 0.5611  4976.4n 0.5229  4978.2n 0.5586
+ 4985.5n 0.5616  5060.3n 0.5215  5461.8n 0.5154  5464.1n 0.5204  5464.6n 0.5380
+ 5465n 0.5054  5465.9n 0.5222  5469n 0.5315  5488.2n 0.5453  5562.3n 0.5224
+ 5950.1n 0.5204  5950.4n 0.5238  5950.7n 0.5888  5950.9n 0.5977  5952.1n 0.5611
+ 5952.6n 0.5241  5953.2n 0.5470  5954.1n 0.5575  5960.3n 0.5616  6036.1n 0.5217
+ 6437.8n 0.5153  6440.3n 0.5222  6440.6n 0.5407  6441n 0.5046  6441.8n 0.5216
+ 6444.7n 0.5317  6464.3n 0.5449  6539.4n 0.5225  6926.3n 0.5201  6926.8n 0.5980
+ 6928.1n 0.5576  6928.6n 0.5241  6929.2n 0.5470  6930.1n 0.5575  6936.3n 0.5616
+ 7012.1n 0.5217  7413.8n 0.5153  7416.3n 0.5222  7416.6n 0.5407  7417n 0.5046
+ 7417.8n 0.5216  7420.7n 0.5317  7440.3n 0.5449  7515.4n 0.5225  7902.3n 0.5201
+ 7902.8n 0.5980  7904.1n 0.5577  7904.4n 0.5229  7906.2n 0.5586  7910.9n 0.5616
+ 7988.3n 0.5215  8389.8n 0.5154  8392.1n 0.5204  8392.6n 0.5380  8393n 0.5054
+ 8393.9n 0.5222  8397n 0.5315  8417.2n 0.5453  8490.3n 0.5224  8878.1n 0.5204
+ 8878.4n 0.5238  8878.7n 0.5888  8878.9n 0.5977  8880.1n 0.5611  8880.6n 0.5241
+ 8881.9n 0.5562  8886.8n 0.5616  8964.1n 0.5217  9365.8n 0.5153  9368.3n 0.5222
+ 9368.6n 0.5407  9369n 0.5046  9369.8n 0.5216  9372.7n 0.5317  9392.3n 0.5449
+ 9467.4n 0.5225  9854.3n 0.5201  9854.8n 0.5980  9856.1n 0.5577  9856.4n 0.5229
+ 9858.2n 0.5586  9862.9n 0.5616  9926.3n 0.5235  10000n 0.5223)

VT2N  tail2n_s 0 pwl(
+ 0n 0.5153  4488n 0.5153  4488.6n 0.5381  4489n 0.5055  4489.9n 0.5223
+ 4493n 0.5316  4512.2n 0.5452  4586.3n 0.5224  4974.1n 0.5204  4974.4n 0.5248
+ 4974.7n 0.5858  4974.9n 0.6006  4976.1n 0.5598  4976.4n 0.5217  4978.2n 0.5584
+ 4985.5n 0.5616  5066.3n 0.5209  5461.8n 0.5153  5464.1n 0.5205  5464.6n 0.5381
+ 5465n 0.5055  5465.9n 0.5223  5469n 0.5316  5488.2n 0.5452  5562.3n 0.5224
+ 5950.1n 0.5204  5950.4n 0.5248  5950.7n 0.5858  5950.9n 0.6006  5952.1n 0.5582
+ 5952.6n 0.5251  5953.2n 0.5478  5954.1n 0.5577  5959.5n 0.5615  6038.1n 0.5201
+ 6437.8n 0.5153  6440.3n 0.5225  6440.6n 0.5409  6441n 0.5048  6441.8n 0.5218
+ 6444.7n 0.5318  6464.3n 0.5446  6540.4n 0.5224  6926.3n 0.5201  6926.9n 0.6030
+ 6928.1n 0.5582  6928.6n 0.5251  6929.2n 0.5478  6930.1n 0.5577  6935.5n 0.5615
+ 7014.1n 0.5201  7413.8n 0.5153  7416.3n 0.5225  7416.6n 0.5409  7417n 0.5048
+ 7417.8n 0.5218  7420.7n 0.5318  7440.3n 0.5446  7516.4n 0.5224  7902.3n 0.5201
+ 7902.9n 0.6030  7904.1n 0.5563  7904.4n 0.5217  7906.2n 0.5584  7910.9n 0.5616
+ 7995.3n 0.5208  8389.8n 0.5153  8392.1n 0.5205  8392.6n 0.5381  8393n 0.5055
+ 8393.9n 0.5223  8397n 0.5316  8417.2n 0.5452  8490.3n 0.5224  8878.1n 0.5204
+ 8878.4n 0.5248  8878.7n 0.5858  8878.9n 0.6006  8880.1n 0.5582  8880.6n 0.5251
+ 8881.9n 0.5564  8886.8n 0.5615  8966.1n 0.5201  9365.8n 0.5153  9368.3n 0.5225
+ 9368.6n 0.5409  9369n 0.5048  9369.8n 0.5218  9372.7n 0.5318  9392.3n 0.5446
+ 9468.4n 0.5224  9854.3n 0.5201  9854.9n 0.6030  9856.1n 0.5563  9856.4n 0.5217
+ 9857.8n 0.5561  9862.3n 0.5616  9927.3n 0.5238  10000n 0.5219)

* ----------------------------------------------------------------------------
* Reference runs and transient
* ----------------------------------------------------------------------------
* Each phase end is taken 7 ns before af moves, by interpolation between the
* two samples around it. In the macro at tt the integrators' phases end 6.2
* to 6.6 ns before the front-end controls move, which is where the emitter
* voltage is sampled, and the opamp steps that follow kick vbp at once. A state is
* numbered 1 - af + 2 dq: phase 1 and phase 2 with dq = 0, then with dq = 1.
* VDD feeds only the bias and the front end, and its current is averaged over
* the clocked cycles from its time integral.

.control
let state = 0
foreach state_af 1 0 1 0
  if state < 2
    alterparam dq_dc=0
  else
    alterparam dq_dc=1
  end
  alterparam af_dc=$state_af
  reset
  op
  let node_a = v(a)
  let node_b = v(b)
  set ref_a_$&state = $&node_a
  set ref_b_$&state = $&node_b
  let state = state + 1
end

alterparam af_dc=1
alterparam dq_dc=0
reset
save v(a) v(b) i(vdd)
tran 1n 10u 0 1n

compose t_end values 4.481u 4.969u 5.457u 5.945u 6.433u 6.921u 7.409u 7.897u 8.385u 8.873u 9.361u 9.849u
compose end_state values 0 1 0 1 2 3 2 3 0 1 2 3
compose ref_a values $ref_a_0 $ref_a_1 $ref_a_2 $ref_a_3
compose ref_b values $ref_b_0 $ref_b_1 $ref_b_2 $ref_b_3
compose worst_a values 0 0 0 0
compose worst_b values 0 0 0 0

let k = 0
while k < length(t_end)
  let t_at = t_end[k]
  let s = end_state[k]
  let below = time lt t_at
  let i_hi = floor(mean(below) * length(time) + 0.5)
  let i_lo = i_hi - 1
  let frac = (t_at - time[i_lo]) / (time[i_hi] - time[i_lo])
  let at_a = v(a)[i_lo] + frac * (v(a)[i_hi] - v(a)[i_lo])
  let at_b = v(b)[i_lo] + frac * (v(b)[i_hi] - v(b)[i_lo])
  let error_a = abs(at_a - ref_a[s]) * 1e6
  let error_b = abs(at_b - ref_b[s]) * 1e6
  if error_a > worst_a[s]
    let worst_a[s] = error_a
  end
  if error_b > worst_b[s]
    let worst_b[s] = error_b
  end
  let k = k + 1
end

let err_a_p1_uv = worst_a[0]
let err_a_p2_uv = worst_a[1]
let err_a_p1_dq1_uv = worst_a[2]
let err_a_p2_dq1_uv = worst_a[3]
let err_b_p1_uv = worst_b[0]
let err_b_p2_uv = worst_b[1]
let err_b_p1_dq1_uv = worst_b[2]
let err_b_p2_dq1_uv = worst_b[3]
let node_error_uv = vecmax(worst_a)
if vecmax(worst_b) > node_error_uv
  let node_error_uv = vecmax(worst_b)
end
let charge = integ(i(vdd))
let i_from = floor(mean(time lt t_end[0]) * length(time) + 0.5)
let i_to = floor(mean(time lt t_end[length(t_end) - 1]) * length(time) + 0.5)
let idd_active_ua = -1e6 * (charge[i_to] - charge[i_from]) / (time[i_to] - time[i_from])

let vbe8_v = ref_a[1]
let dvbe_mv = (ref_a[1] - ref_a[0]) * 1e3
echo "err_a_p1_uv = $&err_a_p1_uv"
echo "err_a_p2_uv = $&err_a_p2_uv"
echo "err_a_p1_dq1_uv = $&err_a_p1_dq1_uv"
echo "err_a_p2_dq1_uv = $&err_a_p2_dq1_uv"
echo "err_b_p1_uv = $&err_b_p1_uv"
echo "err_b_p2_uv = $&err_b_p2_uv"
echo "err_b_p1_dq1_uv = $&err_b_p1_dq1_uv"
echo "err_b_p2_dq1_uv = $&err_b_p2_dq1_uv"
echo "node_error_uv = $&node_error_uv"
echo "vbe8_v = $&vbe8_v"
echo "dvbe_mv = $&dvbe_mv"
echo "idd_active_ua = $&idd_active_ua"
.endc

.end
