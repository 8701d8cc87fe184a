* Bench: the drain-current noise density of every noisy device along the
* noise-free evaluation.
*
* noise_dev.inc (written by Python from noise_traj.txt) holds one isolated
* copy of each device of the comparator (same model, W, L, fingers) for each
* sample time of the noise window: its drain, gate, source and bulk are held
* by DC sources at the voltages that device's terminals have at that time.
* Every copy's drain current is summed into RSUM (1 ohm, noiseless) by a
* unit CCCS, so one .noise analysis gives, in its per-device summary
* (onoise_<copy>), each copy's drain-current noise density in A/sqrt(Hz):
* the copies are independent and the sources that bias them are noiseless.
* Frequencies: 100 MHz, 1 GHz (the sizing point) and 10 GHz.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.include corner.inc
.include noise_dev.inc

VREF ref 0 DC 0 AC 1
RREF ref 0 1k noisy=0
RSUM sum 0 1 noisy=0

.control
noise v(sum) vref dec 1 1e8 1e10 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_dev.txt all
.endc
.end
