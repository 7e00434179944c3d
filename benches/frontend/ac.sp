* front end: differential input resistance at the bitlines and at the data lines, CLOCK high and low
.include corner.inc
.include params.inc
.include cells.inc
.include form.inc
vdd vdd 0 {vdd}
vclk clock 0 {vdd}
vcsb csb 0 0
veq eq 0 {vdd}
xfe bl blb dl dlb a b c d p q clock csb eq vbp vref vdd frontend
ibl blb bl dc 0 ac 1
idl dlb dl dc 0 ac 0
.control
* CLOCK high
alter @ibl[acmag] = 1
alter @idl[acmag] = 0
ac lin 1 1k 1k
let r = mag(v(bl) - v(blb))
echo "rin.bl.high = $&r"
alter @ibl[acmag] = 0
alter @idl[acmag] = 1
ac lin 1 1k 1k
let r = mag(v(dl) - v(dlb))
echo "rin.dl.high = $&r"

* CLOCK low, sensing
alter vclk dc = 0
alter @ibl[acmag] = 1
alter @idl[acmag] = 0
ac lin 1 1k 1k
let r = mag(v(bl) - v(blb))
echo "rin.bl.low = $&r"
alter @ibl[acmag] = 0
alter @idl[acmag] = 1
ac lin 1 1k 1k
let r = mag(v(dl) - v(dlb))
echo "rin.dl.low = $&r"
.endc
.end
