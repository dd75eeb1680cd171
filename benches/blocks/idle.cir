* output and control rail held at each rail, ramped so the bias starts as in use
vsupply_h_low out_h_low 0 pwl(0 0 1m {rail_low})
vsupply_h_high out_h_high 0 pwl(0 0 1m {rail_high})
vsupply_l_low out_l_low 0 pwl(0 0 1m {rail_low})
vsupply_l_high out_l_high 0 pwl(0 0 1m {rail_high})

* range straps
rrange_h_low range_h_low out_h_low 100k
rrange_h_high range_h_high out_h_high 100k
rrange_l_low range_l_low 0 100k
rrange_l_high range_l_high 0 100k

* inputs at 0 V behind 10 kOhm sources
rsource1_h_low in1_h_low 0 10k
rsource2_h_low in2_h_low 0 10k
rsource3_h_low in3_h_low 0 10k
rsource4_h_low in4_h_low 0 10k
rsource1_h_high in1_h_high 0 10k
rsource2_h_high in2_h_high 0 10k
rsource3_h_high in3_h_high 0 10k
rsource4_h_high in4_h_high 0 10k
rsource1_l_low in1_l_low 0 10k
rsource2_l_low in2_l_low 0 10k
rsource3_l_low in3_l_low 0 10k
rsource4_l_low in4_l_low 0 10k
rsource1_l_high in1_l_high 0 10k
rsource2_l_high in2_l_high 0 10k
rsource3_l_high in3_l_high 0 10k
rsource4_l_high in4_l_high 0 10k

* output and control rail tied, as in use
xh_low in1_h_low in2_h_low in3_h_low in4_h_low out_h_low out_h_low range_h_low 0 klara
xh_high in1_h_high in2_h_high in3_h_high in4_h_high out_h_high out_h_high range_h_high 0 klara
xl_low in1_l_low in2_l_low in3_l_low in4_l_low out_l_low out_l_low range_l_low 0 klara
xl_high in1_l_high in2_l_high in3_l_high in4_l_high out_l_high out_l_high range_l_high 0 klara

.tran 20u 8m 0 2u

.control
set num_threads=1
save i(vsupply_h_low) i(vsupply_h_high) i(vsupply_l_low) i(vsupply_l_high)
run
set wr_singlescale
set wr_vecnames
wrdata idle.data i(vsupply_h_low) i(vsupply_h_high) i(vsupply_l_low) i(vsupply_l_high)
.endc
