* tether_ctrl through d_cosim: reset release, bias wait and the start of band search
vref refa 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
vrst rsta 0 pwl(0 0 20n 0 20.02n 0.7)
vlow lowa 0 0

aadc [refa rsta lowa lowa lowa lowa lowa lowa lowa lowa lowa lowa lowa lowa lowa lowa lowa]
+ [refb rst_n div lead quad reg_we a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0] adc
.model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* pins MSB first, as the wrapper's vectors
actrl [refb rst_n div lead quad reg_we a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0]
+ [en run gm_en cp_en rstb hold preset vsel1 vsel0 samp_en pre_en b4 b3 b2 b1 b0 g2 g1 g0
+ n4 n3 n2 n1 n0 locked cal_fail wake_fail] ctrl
.model ctrl d_cosim simulation="./tether_ctrl_cosim.so" delay=10p

adac [en run cp_en rstb preset b4 b0 g2 g0 n4 n0] [ena runa cpa rstba preseta b4a b0a g2a g0a n4a n0a] dac
.model dac dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p

.control
tran 0.1n 300n
meas tran en_in_reset find v(ena) at=10n
meas tran run_in_bias_wait find v(runa) at=200n
meas tran en_in_search find v(ena) at=290n
meas tran run_in_search find v(runa) at=290n
meas tran rstb_in_search find v(rstba) at=290n
meas tran cp_en_in_search find v(cpa) at=290n
meas tran preset_in_search find v(preseta) at=290n
meas tran band4_in_search find v(b4a) at=290n
meas tran band0_in_search find v(b0a) at=290n
meas tran gm2_in_search find v(g2a) at=290n
meas tran gm0_in_search find v(g0a) at=290n
meas tran n4_in_search find v(n4a) at=290n
meas tran n0_in_search find v(n0a) at=290n
.endc
.end
