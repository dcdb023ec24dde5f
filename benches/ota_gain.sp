OTA open-loop DC differential gain under the feedback network's load

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 1u

* INPUT SOURCE
* A differential step about the input CM. The gain is read from the OTA's own
* pins with the loop closed, so the loop sets the operating point and the
* outputs carry exactly the network's load.
vcm cm 0 {vcm}
vdiff vdiff 0 0
ediff_p src_p cm vdiff 0 0.5
ediff_n src_n cm vdiff 0 -0.5

* INPUT RESISTORS
xrip1 src_p inp 0 sky130_fd_pr__res_high_po_1p41 l=3456
xrip2 src_p inp 0 sky130_fd_pr__res_high_po_1p41 l=3456
xrin1 src_n inn 0 sky130_fd_pr__res_high_po_1p41 l=3456
xrin2 src_n inn 0 sky130_fd_pr__res_high_po_1p41 l=3456

* FEEDBACK RESISTORS
xrfp1 outn rfp_1 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp2 rfp_1 rfp_2 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp3 rfp_2 rfp_3 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp4 rfp_3 rfp_4 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp5 rfp_4 rfp_5 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp6 rfp_5 rfp_6 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp7 rfp_6 rfp_7 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp8 rfp_7 rfp_8 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp9 rfp_8 rfp_9 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfp10 rfp_9 inp 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn1 outp rfn_1 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn2 rfn_1 rfn_2 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn3 rfn_2 rfn_3 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn4 rfn_3 rfn_4 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn5 rfn_4 rfn_5 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn6 rfn_5 rfn_6 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn7 rfn_6 rfn_7 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn8 rfn_7 rfn_8 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn9 rfn_8 rfn_9 0 sky130_fd_pr__res_high_po_1p41 l=3542.4
xrfn10 rfn_9 inn 0 sky130_fd_pr__res_high_po_1p41 l=3542.4

* CMFB STAND-IN
* An ideal error amplifier holds the output CM at 0.9 V without loading the
* outputs. Raising cmc pulls both outputs down.
bcmfb cmc 0 v = 0.5 + 10 * ((v(outp) + v(outn)) / 2 - 0.9)

xdut vdd 0 inp inn outp outn cmc ibias ota

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(cmc)
dc vdiff -5m 5m 5m
let input_diff = v(inp) - v(inn)
let output_diff = v(outp) - v(outn)
let gain = (output_diff[2] - output_diff[0]) / (input_diff[2] - input_diff[0])
* A gain of the wrong sign has no logarithm, so the run fails.
let gain_db = 20 * log10(gain)
let output_cm = (v(outp)[1] + v(outn)[1]) / 2
let cmc_level = v(cmc)[1]
print output_cm cmc_level gain
print gain_db
.endc
.end
