* Bench: what ngspice applies of a generated noise waveform (the noise
* bench's generator check).  noise_src.inc (written by Python) holds the file
* source and its breakpoint sources, here driving one current into 1 ohm, so
* v(n0) in volts is the applied current in amperes.  Every simulator time point
* of the cycles is written (no interpolation), for the test to find each
* generated sample among them and to take the density of the waveform.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param tclk=4n ncyc=10
.include corner.inc
.include noise_src.inc

R0 n0 0 1
VNCYC ncycn 0 {ncyc}

.control
op
set ncyc = $&v(ncycn)
let tstopv = 4n*$ncyc + 4n
set tstop = $&tstopv
tran 5p $tstop 0 50p
set wr_vecnames
set wr_singlescale
wrdata noise_psd.txt v(n0)
let n_rows = length(time)
print n_rows
.endc
.end
