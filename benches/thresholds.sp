* Constant-current threshold of each device size that KLARA uses
* |Vt| is |Vgs| at |Id| = 100 nA * W/L, |Vds| = 0.1 V, body on source.

vgate g 0 0

* power PMOS, low-side NMOS, well selector, start-up hold
vp_300_0p5 dp_300_0p5 0 -0.1
xp_300_0p5 dp_300_0p5 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=30
vn_60_0p5 dn_60_0p5 0 0.1
xn_60_0p5 dn_60_0p5 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6
vp_4_0p5 dp_4_0p5 0 -0.1
xp_4_0p5 dp_4_0p5 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
vp_1_0p5 dp_1_0p5 0 -0.1
xp_1_0p5 dp_1_0p5 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
vn_0p42_4 dn_0p42_4 0 0.1
xn_0p42_4 dn_0p42_4 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
vn_2_0p5 dn_2_0p5 0 0.1
xn_2_0p5 dn_2_0p5 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* buffers, gain stages and the turn-off leg
vp_6_0p5 dp_6_0p5 0 -0.1
xp_6_0p5 dp_6_0p5 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
vn_3_0p5 dn_3_0p5 0 0.1
xn_3_0p5 dn_3_0p5 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
vn_1_0p5 dn_1_0p5 0 0.1
xn_1_0p5 dn_1_0p5 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vp_1_1 dp_1_1 0 -0.1
xp_1_1 dp_1_1 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
vn_1_1 dn_1_1 0 0.1
xn_1_1 dn_1_1 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
vp_1_2 dp_1_2 0 -0.1
xp_1_2 dp_1_2 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
vn_0p42_1 dn_0p42_1 0 0.1
xn_0p42_1 dn_0p42_1 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
vp_0p42_20 dp_0p42_20 0 -0.1
xp_0p42_20 dp_0p42_20 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
vn_0p42_20 dn_0p42_20 0 0.1
xn_0p42_20 dn_0p42_20 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
vp_25_0p5 dp_25_0p5 0 -0.1
xp_25_0p5 dp_25_0p5 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5
vp_10_1 dp_10_1 0 -0.1
xp_10_1 dp_10_1 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1

* comparator pairs, sinks and sources
vp_20_5 dp_20_5 0 -0.1
xp_20_5 dp_20_5 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5
vn_10_10 dn_10_10 0 0.1
xn_10_10 dn_10_10 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
vn_5_20 dn_5_20 0 0.1
xn_5_20 dn_5_20 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
vn_1_10 dn_1_10 0 0.1
xn_1_10 dn_1_10 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
vp_22p5_1 dp_22p5_1 0 -0.1
xp_22p5_1 dp_22p5_1 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=1
vp_32_1 dp_32_1 0 -0.1
xp_32_1 dp_32_1 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1

* bias
vp_40_1 dp_40_1 0 -0.1
xp_40_1 dp_40_1 g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1
vn_5_5 dn_5_5 0 0.1
xn_5_5 dn_5_5 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
vn_4_1 dn_4_1 0 0.1
xn_4_1 dn_4_1 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
* low-side level's clip, gate hold's bias clamp
vn_4_0p5 dn_4_0p5 0 0.1
xn_4_0p5 dn_4_0p5 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5

.control
set num_threads=1
dc vgate -2.5 2.5 1m
meas dc vgs_p_300_0p5 when i(vp_300_0p5)=6e-05 cross=1
echo "vt_p_300_0p5 = $&vgs_p_300_0p5"
meas dc vgs_n_60_0p5 when i(vn_60_0p5)=-1.2e-05 cross=1
echo "vt_n_60_0p5 = $&vgs_n_60_0p5"
meas dc vgs_p_4_0p5 when i(vp_4_0p5)=8e-07 cross=1
echo "vt_p_4_0p5 = $&vgs_p_4_0p5"
meas dc vgs_p_1_0p5 when i(vp_1_0p5)=2e-07 cross=1
echo "vt_p_1_0p5 = $&vgs_p_1_0p5"
meas dc vgs_n_0p42_4 when i(vn_0p42_4)=-1.05e-08 cross=1
echo "vt_n_0p42_4 = $&vgs_n_0p42_4"
meas dc vgs_n_2_0p5 when i(vn_2_0p5)=-4e-07 cross=1
echo "vt_n_2_0p5 = $&vgs_n_2_0p5"
meas dc vgs_p_6_0p5 when i(vp_6_0p5)=1.2e-06 cross=1
echo "vt_p_6_0p5 = $&vgs_p_6_0p5"
meas dc vgs_n_3_0p5 when i(vn_3_0p5)=-6e-07 cross=1
echo "vt_n_3_0p5 = $&vgs_n_3_0p5"
meas dc vgs_n_1_0p5 when i(vn_1_0p5)=-2e-07 cross=1
echo "vt_n_1_0p5 = $&vgs_n_1_0p5"
meas dc vgs_p_1_1 when i(vp_1_1)=1e-07 cross=1
echo "vt_p_1_1 = $&vgs_p_1_1"
meas dc vgs_n_1_1 when i(vn_1_1)=-1e-07 cross=1
echo "vt_n_1_1 = $&vgs_n_1_1"
meas dc vgs_p_1_2 when i(vp_1_2)=5e-08 cross=1
echo "vt_p_1_2 = $&vgs_p_1_2"
meas dc vgs_n_0p42_1 when i(vn_0p42_1)=-4.2e-08 cross=1
echo "vt_n_0p42_1 = $&vgs_n_0p42_1"
meas dc vgs_p_0p42_20 when i(vp_0p42_20)=2.1e-09 cross=1
echo "vt_p_0p42_20 = $&vgs_p_0p42_20"
meas dc vgs_n_0p42_20 when i(vn_0p42_20)=-2.1e-09 cross=1
echo "vt_n_0p42_20 = $&vgs_n_0p42_20"
meas dc vgs_p_25_0p5 when i(vp_25_0p5)=5e-06 cross=1
echo "vt_p_25_0p5 = $&vgs_p_25_0p5"
meas dc vgs_p_10_1 when i(vp_10_1)=1e-06 cross=1
echo "vt_p_10_1 = $&vgs_p_10_1"
meas dc vgs_p_20_5 when i(vp_20_5)=4e-07 cross=1
echo "vt_p_20_5 = $&vgs_p_20_5"
meas dc vgs_n_10_10 when i(vn_10_10)=-1e-07 cross=1
echo "vt_n_10_10 = $&vgs_n_10_10"
meas dc vgs_n_5_20 when i(vn_5_20)=-2.5e-08 cross=1
echo "vt_n_5_20 = $&vgs_n_5_20"
meas dc vgs_n_1_10 when i(vn_1_10)=-1e-08 cross=1
echo "vt_n_1_10 = $&vgs_n_1_10"
meas dc vgs_p_22p5_1 when i(vp_22p5_1)=2.25e-06 cross=1
echo "vt_p_22p5_1 = $&vgs_p_22p5_1"
meas dc vgs_p_32_1 when i(vp_32_1)=3.2e-06 cross=1
echo "vt_p_32_1 = $&vgs_p_32_1"
meas dc vgs_p_40_1 when i(vp_40_1)=4e-06 cross=1
echo "vt_p_40_1 = $&vgs_p_40_1"
meas dc vgs_n_5_5 when i(vn_5_5)=-1e-07 cross=1
echo "vt_n_5_5 = $&vgs_n_5_5"
meas dc vgs_n_4_1 when i(vn_4_1)=-4e-07 cross=1
echo "vt_n_4_1 = $&vgs_n_4_1"
meas dc vgs_n_4_0p5 when i(vn_4_0p5)=-8e-07 cross=1
echo "vt_n_4_0p5 = $&vgs_n_4_0p5"
.endc
.end
