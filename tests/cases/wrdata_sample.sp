wrdata sample read by tests/test_measure.py
* run from this folder with "ngspice -b wrdata_sample.sp"; it writes wrdata_sample.txt, committed beside it
vclk clk 0 pulse(0 1.2 1u 5n 5n 2.495u 5u)
rclk clk 0 1k
vdd vdd 0 1.2
rdd vdd 0 10k
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 12u
wrdata wrdata_sample.txt v(clk) i(vdd)
.endc
.end
