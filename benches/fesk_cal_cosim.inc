* CALIBRATION LOGIC
* Thresholds sit at half of dvdd with no dead band, so the clock never passes through an unknown level.
acal_in [clk pd cmp] [cal_clk cal_pd cal_cmp] fesk_cal_in
.model fesk_cal_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p)

acal [cal_clk cal_pd cal_cmp]
+ [cal_t5 cal_t4 cal_t3 cal_t2 cal_t1 cal_t0 cal_park cal_swap cal_cmp_en cal_s2_reset cal_ready cal_sat]
+ fesk_cal_logic
.model fesk_cal_logic d_cosim simulation="$ROOT/build/cosim/fesk_cal_cosim.so" delay=50p

acal_out [cal_t0 cal_t1 cal_t2 cal_t3 cal_t4 cal_t5 cal_park cal_swap cal_cmp_en cal_s2_reset cal_ready cal_sat]
+ [t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset ready sat] fesk_cal_out
.model fesk_cal_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f
+ t_rise=100p t_fall=100p)
