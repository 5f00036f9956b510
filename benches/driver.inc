* the driver's surroundings: source impedances and the co-simulated phase detectors
* the deck brings the sources (vdd_s vddd_s vag_s inp_s inn_s clk_s rst_s en_s acq_s, iref), the driver and its load

rsup vdd_s vdd 0.5
rsupd vddd_s vddd 1
rag vag_s vag 10
rinp inp_s inp 50
rinn inn_s inn 50

* phase detectors, one d_cosim instance for both halves
* The deck's 2 MHz clock is a sine from 50 ohm, which the bridge thresholds at 30% and 70% of VDDD. It has
* no corners, so it sets no simulator breakpoints, which a trapezoid clock would every 125 ns.
rclk clk_s clk 50
rrst rst_s rst_n 50
ren en_s en 50
racq acq_s acq 50
cclk clk 0 10f
crst rst_n 0 10f
cen en 0 10f
cacq acq 0 10f
abridge_in [acq en rst_n clk cmpn_b cmpp_b cmpn_a cmpp_a]
+ [d_acq d_en d_rst d_clk d_cmpn_b d_cmpp_b d_cmpn_a d_cmpp_a] adc_vddd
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
.model dac_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
.model gleq_pd_pair d_cosim simulation="$ROOT/build/cosim/gleq_pd_pair.so"

* output-stage supply pins, joined to the supplies through 0 V sources that read each half's Iq:
* the mean of the two currents, less the sense device's 1/21 share of each
vdo_a vdd vddo_a 0
vso_a vsso_a 0 0
vdo_b vdd vddo_b 0
vso_b vsso_b 0 0
