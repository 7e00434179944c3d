* front end: differential input resistance at the bitlines and at the data lines, CLOCK high and low
* VBP is held at the op's value. A 1 kHz current enters BL (or DL) and leaves BLB (or DLB); the
* resistance is the voltage between them over that current.
.include corner.inc
.include params.inc
.include cells.inc
.include form.inc
vdd vdd 0 {vdd}
vclk clock 0 {vdd}
vcsb csb 0 0
veq eq 0 {vdd}
vbp vbp 0 {vbp}
xfe bl blb dl dlb a b c d p q clock csb eq vbp vdd frontend
ibl blb bl dc 0 ac 1
idl dlb dl dc 0 ac 0
.control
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

* sensing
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
