# MISSES

The list of unmet figures and unbuilt rows of the specification (section 9). CI prints it.
It is empty only when every row is built and every figure met; no release while it holds a row.

| what | measured value | limit | reason |
|---|---|---|---|
| D3 split C-V sweep | not built | spec 2.2, 3.8 | issue 2 leaves the gate-channel capacitance sweep out |
| D4 method ELR | not built | spec 3.1-3.6, 3.12 | `savt extract --methods` answers with the not-built error |
| D5 method TC | not built | spec 3.1-3.6, 3.12 | `savt extract --methods` answers with the not-built error |
| D6 method SDL | not built | spec 3.1-3.6, 3.12 | `savt extract --methods` answers with the not-built error |
| D7 method CC | not built | spec 3.1-3.6, 3.12 | `savt extract --methods` answers with the not-built error |
| D8 method gm/ID | not built | spec 3.1-3.6, 3.12 | `savt extract --methods` answers with the not-built error |
| D9 method CTR | not built | spec 3.1-3.6, 3.12 | `savt extract --methods` answers with the not-built error |
| D10 method H1 | not built | spec 3.1-3.6, 3.12 | `savt extract --methods` answers with the not-built error |
| D11 Y-function series resistance | not built | spec 3.7 | needs the length series of spec 3.8 (the cell's L and 0.5, 1, 2, 5, 10 um); Vth, beta, theta1 and theta2 are built |
| D12 Leff | not built | spec 3.8 | needs D3 |
| D13 gap comparison | not built | spec 3.9 | needs D6, D8 and n from the subthreshold slope |
| D14 twins and width dependence | not built | spec 3.10 | the hd device and the hdll device that takes its place are swept as separate devices as placed (with the CDL's sa/sb/sd, spec 1.4), but the side-by-side table of their extracted quantities and the width dependence are not written |
| D15 nand3_1 supply of no temperature dependence | not built | spec 3.11 |  |
| S2 synthetic monomial m=2 | not built | spec 5.1: m within 3 % | needs D9, D10 |
| S3 synthetic monomial m=4.3 | not built | spec 5.1: m within 3 % | needs D9, D10 |
| S4 synthetic ACM device | not built | spec 5.1: within 2 mV | needs D4-D8 |
| C-hd-nand3_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-nand3_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-nand3_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-a21oi_2-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-a21oi_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-a21oi_2-tt100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-a21oi_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-a21oi_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-o22ai_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-o22ai_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-o22ai_1-tt100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-o22ai_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-o22ai_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-xor2_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-xor2_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-xor2_1-tt100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-xor2_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-xor2_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-mux2i_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-mux2i_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-mux2i_1-tt100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-mux2i_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-mux2i_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-einvp_2-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-einvp_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-einvp_2-tt100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-einvp_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-einvp_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-clkbuf_8-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-clkbuf_8-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-clkbuf_8-tt100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-clkbuf_8-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hd-clkbuf_8-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-nand3_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-nand3_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-nand3_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-nand3_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-a21oi_2-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-a21oi_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-a21oi_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-a21oi_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-o22ai_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-o22ai_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-o22ai_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-o22ai_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-xor2_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-xor2_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-xor2_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-xor2_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-mux2i_1-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-mux2i_1-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-mux2i_1-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-mux2i_1-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-einvp_2-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-einvp_2-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-einvp_2-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-einvp_2-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-clkbuf_8-hot150 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-clkbuf_8-hot125 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-clkbuf_8-tt025 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| C-hdll-clkbuf_8-ff100 | not built | spec 4.1-4.5 and the gates of spec 5 | issue 2 builds hd nand3_1 at hot150 and tt100 only |
| N1 plain netlist, cells other than nand3_1 | not built | spec 4.6 | characterised for hd nand3_1 only |
| N2 extracted netlist with LVS, cells other than nand3_1 | not built | spec 4.6 | Magic extraction and Netgen LVS run for hd nand3_1 only |
| R1 device report, sections 3.1-3.6 and 3.8-3.11 | not built | spec 6 | the report holds the Y-function figures (3.7) only |
| R2 cell report | not built | spec 6 | per-table errors against the kit (reports/g1-kit-median.txt) and against direct runs (reports/g2-unseen.txt) are written by the G1 and G2 checks; one cell report with the corners and the fit of spec 4.7 is not |
| G1 kit median, corners tt025 and ff100 and hdll | not built | spec 5.2 | needs the C- rows of those corners |
| G6 playback | not built | spec 5.5 | no model that neither OpenSTA nor Yosys reads is written yet |
| F-a planted fault: the pfet gate-voltage sign flipped in the sweep | not built | spec 5.6 |  |
| F-b planted fault: mV read as V | not built | spec 5.6 |  |
| F-d planted fault: rise and fall swapped on an xor2_1 arc | not built | spec 5.6 |  |
| F-e planted fault: a unit off by 1000 | not built | spec 5.6 |  |
| F-f planted fault: a wrong timing sense | not built | spec 5.6 |  |
| P1 fit of delay and slew against Vt(T), beta(T), theta1(T) | not built | spec 4.7, 5.8: worst error at 150 C at most 10 % | `savt hot` writes directly simulated tables; the fit is not written |
| X1 hvt/lvt sister flavours | not built | spec 8.1 | phase 2 |
| X2 sshot150 | not built | spec 8.2 | phase 2 |
| X3 ss100 | not built | spec 8.2 | phase 2 |
