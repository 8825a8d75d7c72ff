* term resistance at a zero
vsup vdd 0 {vdd}
vpad pad 0 {vdd/2}
xterm pad vdd term

.control
op
let term_ohm = (v(vdd) - v(pad)) / i(vpad)
echo "term_ohm = $&term_ohm"
quit
.endc
.end
