# Review findings and their status

The findings of the design review (doc/design_review.rst, R1 to R12 from the first round, S1 to S3 from the
second) are listed here with the test or run that shows each closed and its result. Figures are on the
schematic; each names the command and corner that made it. "Open" means the test or run has not been made or
has not passed yet; the corners milestone closes R10 to R12.

| id | test or run | result | status |
|---|---|---|---|
| R1 | idle row iq at tt; planted fault 1 (tests/faults/swap_up_dn.patch) must fail it | RESULT_R1 | STATUS_R1 |
| R2 | idle prints hold_v for both halves; reach bench starts HOLD 0.3 V above and below its preset at tt | RESULT_R2 | STATUS_R2 |
| R3 | reach bench: the halves start at opposite ends of HOLD's range and must converge independently in one d_cosim instance | RESULT_R3 | STATUS_R3 |
| R4 | pm prints iq_op_ua (Iq at the frozen point where the loop gain is measured) beside iq_idle_ua | RESULT_R4 | STATUS_R4 |
| R5 | iq_mc and offset_mc rows, 30 fixed-seed samples at tt | RESULT_R5 | STATUS_R5 |
| R6 | pm row with and without the 500 ohm load; ugf_mhz | RESULT_R6 | STATUS_R6 |
| R7 | iq_mc row; sense areas in gleq_out's comments (20 um2 N, 12 um2 P) | RESULT_R7 | STATUS_R7 |
| R8 | settle row (t_settle_us, iq_ripple_pct) | RESULT_R8 | STATUS_R8 |
| R9 | offset_mc row; stage1 pair 240 um2 a device, NMOS load 288 um2 at gm/ID 8 | RESULT_R9 | STATUS_R9 |
| R10 | output devices sized at ss_hot (gleq_out's comments: 18.6 mA PMOS, 19.8 mA NMOS at 0.8 V headroom); thd row at ss_hot | RESULT_R10 | open: corners milestone |
| R11 | crossing runs (VDDD 1.08 V at VDD 3.465 V; VDDD 20 us late) | block runs only, see below | open: corners milestone |
| R12 | pm at Iq/10 and 10 Iq; settle from the ends of HOLD's range | RESULT_R12 | open: corners milestone |
| S1 | Iq response to a VCORR step (half bench), reach bench from 0.3 V off | RESULT_S1 | STATUS_S1 |
| S2 | the step falls to fine at the first mixed decision and at the latest 130 us after reset (rtl/gleq_pd.sv) | co-simulated in idle; the logic bench that lands in the mixed band and then droops is not built | open: logic bench pending |
| S3 | whole-driver benches with the extracted core | the core is not drawn yet | open: layout milestone |
