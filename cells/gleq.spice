* GLEQ top: the shared bias and the two halves
.subckt gleq vdd vss vddd vag iref inp inn outp outn cmpp_a cmpn_a cmpp_b cmpn_b
+ up_a dn_a fast_a preset_a up_b dn_b fast_b preset_b vddo_a vsso_a vddo_b vsso_b
xbias iref nb pb vdd vss gleq_bias
xa inp outp outp vag nb pb cmpp_a cmpn_a up_a dn_a fast_a preset_a vddo_a vsso_a vdd vddd vss gleq_half
xb inn outn outn vag nb pb cmpp_b cmpn_b up_b dn_b fast_b preset_b vddo_b vsso_b vdd vddd vss gleq_half
.ends gleq

.include gleq_half.spice
