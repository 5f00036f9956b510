# Review findings and their status

The findings of the design review (doc/design_review.rst: R1 to R12 from the first round, S1 to S3 from the
second) with the test or run that covers each, what it gave and its status. Every figure is on the schematic
netlists and names the command and corner that made it; "the whole run" is `signoff run signoff/gleq.toml`
(RUN_DATE, its items in signoff/pending where they failed). "Open" means that the test or run has not been made
or has not passed; the corners milestone closes R10 to R12.

| id | test or run | result | status |
|---|---|---|---|
| R1 | idle row iq; planted fault 1 (tests/faults/swap_up_dn.patch, UP and DN swapped at the charge pump) must fail it | RESULT_R1 | STATUS_R1 |
| R2 | idle prints hold_v for both halves; the reach bench starts HOLD 0.3 V above and below its preset | RESULT_R2 | STATUS_R2 |
| R3 | reach bench: the halves start at opposite ends of HOLD's range (one 0.3 V above, the other 0.3 V below its preset) in one d_cosim instance, then swapped | RESULT_R3 | STATUS_R3 |
| R4 | pm prints iq_op_ua (Iq with the loop frozen, where the loop gain is measured) beside iq_idle_ua; within 5% of idle's iq_ua | RESULT_R4 | STATUS_R4 |
| R5 | iq_mc and offset_mc rows, 30 fixed-seed samples at tt; the model's Iq error budget | RESULT_R5 | STATUS_R5 |
| R6 | pm row with the 500 ohm load and without it, ugf_mhz; the inner loops with 250 ohm | RESULT_R6 | STATUS_R6 |
| R7 | iq_mc row; sense areas in gleq_out's comments (20 um2 N, 12 um2 P) | RESULT_R7 | STATUS_R7 |
| R8 | settle row (t_settle_us, iq_ripple_pct) at every corner; the model's 1,000 power-up convergences | RESULT_R8 | STATUS_R8 |
| R9 | offset_mc row; stage1 pair 240 um2 a device, NMOS load 288 um2 at gm/ID 8 | RESULT_R9 | STATUS_R9 |
| R10 | output devices sized at ss_hot (gleq_out's comments); thd row at ss_hot | RESULT_R10 | STATUS_R10 |
| R11 | crossing runs: VDDD 1.08 V with VDD 3.465 V; VDDD ramped 20 us late | not run (the shifters' default state was shown only in gleq_lsu's block runs during design, which are not a bench of the project) | open: corners milestone, listed as crossings |
| R12 | pm at Iq/10 and 10 Iq; settle from the ends of HOLD's range | RESULT_R12 | open: corners milestone, listed as pm_iq_range |
| S1 | reach bench from 0.3 V off at tt and ss_hot (rows reach, reach_iq) | RESULT_S1 | STATUS_S1 |
| S2 | the fast step ends 130 us after reset whatever the decisions; a mixed decision gives no pulse (rtl/gleq_pd.sv) | co-simulated in every bench; the logic bench that lands in the mixed band and then droops is not built | open: listed as logic_mixed_landing |
| S3 | idle, thd and pm on the whole driver with the extracted core in both halves | the core is not drawn yet | open: listed as gleq_core_in_driver |
