* mirror.sp  output-to-reference ratio of my_mirror_n_1to4

* =============================================================================
* Supply and mirror
* =============================================================================

Vdd vdd 0 {vdd}
Iref vdd ref 20u
X1 ref out 0 my_mirror_n_1to4

* output drain held at the reference's drain voltage
Eout hold 0 ref 0 1
Vout hold out 0

.control
op
let err = 100 * abs(i(Vout) / (4 * 20u) - 1)
echo "ratio_err_pct = $&err"
.endc

.end
