* the driver's surroundings: source impedances and the co-simulated phase detectors
* the deck brings the sources (vdd_s vddd_s vag_s inp_s inn_s rst_s en_s acq_s, iref), the driver and its load

rsup vdd_s vdd 0.5
rsupd vddd_s vddd 1
rag vag_s vag 10
rinp inp_s inp 50
rinn inn_s inn 50

* phase detectors, one d_cosim instance for both halves
* The 2 MHz clock is a digital source (d_osc): it feeds the detectors alone and no analog node, so it adds no
* time points to the analog solution. As a sine from 50 ohm through the input bridge it held the steps to about
* 35 ns by truncation error on the clock node, and twice the run time (doc/failures.md).
rrst rst_s rst_n 50
ren en_s en 50
racq acq_s acq 50
crst rst_n 0 2f
cen en 0 2f
cacq acq 0 2f
vclk_cntl clk_cntl 0 0
aclk clk_cntl d_clk clock_2meg
.model clock_2meg d_osc(cntl_array=[-1 1] freq_array=[2meg 2meg] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
abridge_in [acq en rst_n cmpn_b cmpp_b cmpn_a cmpp_a]
+ [d_acq d_en d_rst d_cmpn_b d_cmpp_b d_cmpn_a d_cmpp_a] adc_vddd
apd [d_acq d_en d_rst d_clk d_cmpn_b d_cmpp_b d_cmpn_a d_cmpp_a]
+ [d_preset_b d_fast_b d_dn_b d_up_b d_preset_a d_fast_a d_dn_a d_up_a] null gleq_pd_pair
abridge_out [d_preset_b d_fast_b d_dn_b d_up_b d_preset_a d_fast_a d_dn_a d_up_a]
+ [pd_preset_b pd_fast_b pd_dn_b pd_up_b pd_preset_a pd_fast_a pd_dn_a pd_up_a] dac_vddd

* standard-cell output drivers, about 2 kohm each
rpd1 pd_up_a up_a 2k
rpd2 pd_dn_a dn_a 2k
rpd3 pd_fast_a fast_a 2k
rpd4 pd_preset_a preset_a 2k
rpd5 pd_up_b up_b 2k
rpd6 pd_dn_b dn_b 2k
rpd7 pd_fast_b fast_b 2k
rpd8 pd_preset_b preset_b 2k

* 1 ns, about the input buffer of a standard cell; 10 ps edges stopped runs at comparator edges
.model adc_vddd adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1n fall_delay=1n)
* The detector's outputs: edges of 5 ns, slower than a standard cell's, so the shifters see the longer overlap.
* With 0.2 ns and 1 ns, runs stopped on detector output events (doc/failures.md)
.model dac_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=5n t_fall=5n)
* The detector's output delay, 100 ns, is longer than any bench's largest time step (10 ns): d_cosim runs the
* logic once a step is accepted, and an output that falls more than the delay before the step's end makes it cut
* the step back, which stopped runs with "timestep too small" at the detector's input events (doc/failures.md)
.model gleq_pd_pair d_cosim simulation="$ROOT/build/cosim/gleq_pd_pair.so" delay=100n

* output-stage supply pins, joined to the supplies through 0 V sources that read each half's Iq:
* the mean of the two currents, less the sense device's 1/21 share of each
vdo_a vdd vddo_a 0
vso_a vsso_a 0 0
vdo_b vdd vddo_b 0
vso_b vsso_b 0 0
