* Bench: every column of the generated noise files reaches the circuit (the noise
* bench's check that no file source is dropped or misread).  noise_src.inc
* (written by Python) drives the currents of up to 40 sources, source k from
* ground into node n<k>, each into 1 ohm, so v(n<k>) in volts is source k's
* current in amperes; every simulator time point is written for the test.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param tclk=4n ncyc=2
.include corner.inc
.include noise_src.inc

R0 n0 0 1
R1 n1 0 1
R2 n2 0 1
R3 n3 0 1
R4 n4 0 1
R5 n5 0 1
R6 n6 0 1
R7 n7 0 1
R8 n8 0 1
R9 n9 0 1
R10 n10 0 1
R11 n11 0 1
R12 n12 0 1
R13 n13 0 1
R14 n14 0 1
R15 n15 0 1
R16 n16 0 1
R17 n17 0 1
R18 n18 0 1
R19 n19 0 1
R20 n20 0 1
R21 n21 0 1
R22 n22 0 1
R23 n23 0 1
R24 n24 0 1
R25 n25 0 1
R26 n26 0 1
R27 n27 0 1
R28 n28 0 1
R29 n29 0 1
R30 n30 0 1
R31 n31 0 1
R32 n32 0 1
R33 n33 0 1
R34 n34 0 1
R35 n35 0 1
R36 n36 0 1
R37 n37 0 1
R38 n38 0 1
R39 n39 0 1
VNCYC ncycn 0 {ncyc}

.control
op
set ncyc = $&v(ncycn)
let tstopv = 4n*$ncyc + 4n
set tstop = $&tstopv
tran 5p $tstop 0 50p
set wr_vecnames
set wr_singlescale
wrdata noise_cols.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31) v(n32) v(n33) v(n34) v(n35) v(n36) v(n37) v(n38) v(n39)
.endc
.end
