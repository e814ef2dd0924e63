# MISSES

The list of unmet figures and unbuilt rows of the specification (section 9). CI prints it.
It is empty only when every row is built and every figure met; no release while it holds a row.
A gate on a row not built yet stands in that row's limit (G1 in the C- rows of the corners where
the kit ships a table), not as a row of its own.

| what | measured value | limit | reason |
|---|---|---|---|
| D3 split C-V sweep | not built | spec 2.2, 3.8 | not built yet: `savt sweep` runs the transfer curves only, not the gate-to-channel capacitance sweep (source and drain tied) |
| D4 method ELR | not built | spec 3.1-3.6, 3.12 | not built yet: `savt extract --methods elr` stops with the not-built error |
| D5 method TC | not built | spec 3.1-3.6, 3.12 | not built yet: `savt extract --methods tc` stops with the not-built error |
| D6 method SDL | not built | spec 3.1-3.6, 3.12 | not built yet: `savt extract --methods sdl` stops with the not-built error |
| D7 method CC | not built | spec 3.1-3.6, 3.12 | not built yet: `savt extract --methods cc` stops with the not-built error; the sheet specific current I_SQ from the ACM relations is not derived yet |
| D8 method gm/ID | not built | spec 3.1-3.6, 3.12 | not built yet: `savt extract --methods gmid` stops with the not-built error |
| D9 method CTR | not built | spec 3.1-3.6, 3.12 | not built yet: `savt extract --methods ctr` stops with the not-built error |
| D10 method H1 | not built | spec 3.1-3.6, 3.12 | not built yet: `savt extract --methods h1` stops with the not-built error |
| D11 Y-function series resistance | not built | spec 3.7 | not built yet: needs the length series of spec 3.8 (the cell's L and 0.5, 1, 2, 5, 10 um), which is not swept yet; Vth, beta, theta1 and theta2 are built |
| D12 Leff | not built | spec 3.8 | not built yet: needs D3 (the gate-channel capacitance) and the length series of spec 3.8, neither built yet |
| D13 gap comparison | not built | spec 3.9 | not built yet: needs D6 (SDL), D8 (gm/ID) and n from the subthreshold slope, none of them built yet |
| D14 twins and width dependence | not built | spec 3.10 | not built yet: the side-by-side comparison of each hd device with the hdll device that takes its place, and the width dependence across the widths of one model and length |
| D15 nand3_1 supply of no temperature dependence | not built | spec 3.11 | not built yet: no command sweeps nand3_1's supply (0.60 to 1.80 V in 0.05 V steps at -40 and 150 C); `savt hot` runs each corner at its own supply only |
| S2 synthetic monomial m=2 | not built | spec 5.1: m within 3 % | not built yet: needs D9 (CTR) and D10 (H1), whose slopes give m |
| S3 synthetic monomial m=4.3 | not built | spec 5.1: m within 3 % | not built yet: needs D9 (CTR) and D10 (H1), whose slopes give m |
| S4 synthetic ACM device | not built | spec 5.1: within 2 mV | not built yet: needs D4-D8 (ELR, TC, SDL, CC, gm/ID) and a synthetic ACM device in tests/cases |
| C-hd-nand3_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_100C_1v80` at 25 % (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at hot125 |
| C-hd-nand3_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at tt025 |
| C-hd-nand3_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at ff100 |
| C-hd-a21oi_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_100C_1v80` at 25 % (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at hot125 |
| C-hd-a21oi_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at tt025 |
| C-hd-a21oi_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at ff100 |
| C-hd-o22ai_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_100C_1v80` at 25 % (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at hot125 |
| C-hd-o22ai_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at tt025 |
| C-hd-o22ai_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at ff100 |
| C-hd-xor2_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_100C_1v80` at 25 % (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at hot125 |
| C-hd-xor2_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at tt025 |
| C-hd-xor2_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at ff100 |
| C-hd-mux2i_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_100C_1v80` at 25 % (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at hot125 |
| C-hd-mux2i_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at tt025 |
| C-hd-mux2i_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at ff100 |
| C-hd-einvp_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_100C_1v80` at 25 % (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at hot125 |
| C-hd-einvp_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at tt025 |
| C-hd-einvp_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at ff100 |
| C-hd-clkbuf_8-hot125 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_100C_1v80` at 25 % (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at hot125 |
| C-hd-clkbuf_8-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at tt025 |
| C-hd-clkbuf_8-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hd `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises the seven hd cells at hot150 and tt100 only and stops with the not-built error at ff100 |
| C-hdll-nand3_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| C-hdll-nand3_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| C-hdll-nand3_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| C-hdll-nand3_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| C-hdll-a21oi_2-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-a21oi_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-a21oi_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-a21oi_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-o22ai_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-o22ai_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-o22ai_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-o22ai_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its arcs need every sensitising state of the other inputs, the greatest value written (spec 4.4) |
| C-hdll-xor2_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its non-unate arcs need a positive_unate and a negative_unate group, every sensitising state run (spec 4.4) |
| C-hdll-xor2_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its non-unate arcs need a positive_unate and a negative_unate group, every sensitising state run (spec 4.4) |
| C-hdll-xor2_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its non-unate arcs need a positive_unate and a negative_unate group, every sensitising state run (spec 4.4) |
| C-hdll-xor2_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); its non-unate arcs need a positive_unate and a negative_unate group, every sensitising state run (spec 4.4) |
| C-hdll-mux2i_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); the S arc is non-unate (a positive_unate and a negative_unate group) and every arc needs each sensitising state (spec 4.4) |
| C-hdll-mux2i_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); the S arc is non-unate (a positive_unate and a negative_unate group) and every arc needs each sensitising state (spec 4.4) |
| C-hdll-mux2i_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); the S arc is non-unate (a positive_unate and a negative_unate group) and every arc needs each sensitising state (spec 4.4) |
| C-hdll-mux2i_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); the S arc is non-unate (a positive_unate and a negative_unate group) and every arc needs each sensitising state (spec 4.4) |
| C-hdll-einvp_2-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); it needs the three_state_enable and three_state_disable arcs from TE and the three_state function (spec 4.4, 4.5) |
| C-hdll-einvp_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); it needs the three_state_enable and three_state_disable arcs from TE and the three_state function (spec 4.4, 4.5) |
| C-hdll-einvp_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); it needs the three_state_enable and three_state_disable arcs from TE and the three_state function (spec 4.4, 4.5) |
| C-hdll-einvp_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2); it needs the three_state_enable and three_state_disable arcs from TE and the three_state function (spec 4.4, 4.5) |
| C-hdll-clkbuf_8-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| C-hdll-clkbuf_8-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 (no kit table at this corner for G1) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| C-hdll-clkbuf_8-tt025 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `tt_025C_1v80`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| C-hdll-clkbuf_8-ff100 | not built | spec 4.1-4.5 and the gates of spec 5; G1 against hdll `ff_100C_1v95`: 25 % plain, 10 % extracted (spec 5.2) | not built yet: `savt hot` characterises hd cells only; an hdll library takes its grid from the kit's hdll Liberty (spec 4.3) and its kit comparison converts with that file's header (spec 4.2) |
| N2 extracted netlist with LVS, hdll cells | not built | spec 4.6 | not built yet: Magic extraction and Netgen LVS run for the seven hd cells (mk/layout.mk); the hdll cells have no .mag view and need reading from the kit's GDS ("Kit and tool facts", section "Magic and Netgen") and LVS against their CDL subcircuits |
| R1 device report, sections 3.1-3.6 and 3.8-3.11 | not built | spec 6 | not built yet: the device report holds the Y-function figures (3.7) only; the other sections need D3-D10 and D12-D15 |
| R2 cell report | not built | spec 6 | not built yet: one report with the corners, the per-table errors and the fit of spec 4.7; the G1 and G2 checks write the per-table errors against the kit (reports/g1-kit-median.txt) and against direct runs (reports/g2-unseen.txt), and the fit needs P1 |
| G6 playback | not built | spec 5.5 | not built yet: savt writes no model that neither OpenSTA nor Yosys reads, so there is nothing to play back yet |
| F-a planted fault: the pfet gate-voltage sign flipped in the sweep | not built | spec 5.6 | not built yet: no check runs savt with the pfet gate-voltage sign flipped in a copy of the sweep's deck template (templates/idvg.sp) and requires the pfet figures to move outside tolerance |
| F-b planted fault: mV read as V | not built | spec 5.6 | not built yet: no check plants a mV value read as V in a copy of savt's code or input and requires the value it moves to fall outside tolerance |
| P1 fit of delay and slew against Vt(T), beta(T), theta1(T) | not built | spec 4.7, 5.8: worst error at 150 C at most 10 % | not built yet: `savt hot` writes directly simulated tables; no fit on -40, 25 and 125 C evaluated at 150 C is made |
| X1 hvt/lvt sister flavours | not built | spec 8.1 | not built yet: phase 2 (spec 8) |
| X2 sshot150 | not built | spec 8.2 | not built yet: phase 2 (spec 8) |
| X3 ss100 | not built | spec 8.2 | not built yet: phase 2 (spec 8) |
| G3 wrong-temperature control | G3 passes each library against its chain at the other corner's temperature: worst error 3.24-6.26 % (run work/checks/g3-20261217-111950-18174, reports/g3-timed-path.txt); the path through the cell kinds moves less between 100 and 150 C in ngspice, 0.01-0.55 % (seven kinds, rise/fall at the input: 585.45/587.74 and 579.15/578.40 ps plain, 782.33/782.40 and 770.52/766.31 ps extracted, run work/checks/g3dev2-20261217-145819-21162; the CI sample's five: 422.03/422.10 and 378.78/378.46 ps plain, 563.09/561.54 and 501.99/499.61 ps extracted, run work/checks/g3-20261217-150435-1436), so it does not catch it either | a library judged against the chain at the wrong temperature must fail G3 (limit 10 %), as G2's control does | the chain's path delay moves about 4 % (rising input) and under 0.5 % (falling) between 100 and 150 C, inside G3's 10 %; the wrong temperature is caught by G2's control and by the library's operating_conditions |
| Pin capacitance rise/fall swap | a swap of rise_capacitance and fall_capacitance passes the check on every input pin of every cell of the four libraries (72 input pins of the seven cells, rise and fall apart by 0.000-0.005 % of the greatest state's figure) and on einvp_2's Z in the two extracted libraries (apart by 0.191 % at hot150, 0.072 % at tt100; on the plain netlist Z's 0.487 % and 0.447 % are caught) (run work/checks/pincap-20261218-044012-3943, reports/pin-capacitance.txt) | a rise/fall swap on any pin must fail the pin-capacitance check (bounds 0.5 %) | once the charge has settled both edges move the same charge between the same two steady states (an output's less its steady leakage), so the swap is inside the bound; a swap where rise and fall differ by more than the bounds is caught (planted cases) |
| C-hd-einvp_2 load index values below Z's own capacitance | Z's own capacitance (rise/fall, pF) 0.0034807/0.0034651 tt100 plain, 0.0036165/0.0035989 hot150 plain, 0.0052350/0.0052313 tt100 extracted, 0.0053485/0.0053587 hot150 extracted, against the kit's smallest einvp_2 load index 0.0030432 pF: of the 19 written load columns, 2 (tt100 plain; up to 0.0032838 pF), 3 (hot150 plain; up to 0.0035434 pF) and 6 (extracted; up to 0.0050607 pF) lie at or below it (savt runs hot-tt100-plain-20261218T042401Z-3854, hot-hot150-plain-20261218T042351Z-3836, hot-tt100-extracted-20261218T042407Z-3864, hot-hot150-extracted-20261218T042356Z-3845) | spec 4.3 (the kit's index values in the grid) with 4.4 (each table run at an external load of the index less the output's own capacitance) | no external load realises a total below the pin's own capacitance (OpenSTA adds it to every net the pin drives, and refuses a negative set_load), so those columns are not run: they hold the straight line in load through the first two run columns (the cell's TSV marks them `extrapolated`, the library note names them). No lookup OpenSTA makes for a real net falls there; G1 compares at the same external load, G2 puts no point there, G4 checks them against that line |
| G5.5 OpenSTA reads einvp_2's three_state_disable group without a warning | OpenSTA 3.1 prints `Warning 1210: <library> line <N>, missing rise_transition.` and `... missing fall_transition.` at the line of every three_state_disable group savt writes (checks/test_g4_sta.py, test_g4_disable_group_without_transitions_warns) | spec 5.5: OpenSTA reads every Liberty with no error or warning | spec 4.4 writes the disable group with cell_rise and cell_fall only (a released output has no driven edge); OpenSTA 3.1 warns on a timing group without transition tables. G2, G3 and G4 let exactly these two warnings through at the line of a three_state_disable group of the library they read (checks/shared/sta.py, let_disable_warnings), list them, and fail on any other message |
