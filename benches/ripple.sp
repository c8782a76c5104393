sp_lsup_cm_x1 ripple

* Eight edges of each kind over one period of the ripple
.param start=1n half=6.25n
.param source_ramp=20p
.param ripple=0.1 ripple_freq=10meg

* Lead with eight warm-up periods of A, which are not measured. The cell recovers from each edge
* with a time constant of 10 ns to 16 ns, so the first edge after the operating point runs 180 ps
* to 940 ps slow and the following ones drift for several periods.
.param warmup=8
.param first_edge={start+2*half*warmup}

* Start the sine at zero phase on the first measured edge of A
.param ripple_phase={-360*ripple_freq*first_edge}

* Standard driver, two inverters sized as sg13g2_inv_1
.subckt driver_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

* Quiet VDD, VDDH with a 100 mV sine
vdd vdd 0 {vdd}
vddh vddh 0 sin({vddh} {ripple} {ripple_freq} 0 0 {ripple_phase})

* Standard driver into 20 fF
vsource source 0 pulse(0 {vdd} {start} {source_ramp} {source_ramp} {half-source_ramp} {2*half})
xinv mid source vdd 0 driver_inv
xbuf a mid vdd 0 driver_inv
xdut a x vdd vddh 0 sp_lsup_cm_x1
cload x 0 20f

.control
* Stop 100 ps short of the seventeenth rising edge, off every breakpoint of the source. A maximum
* step of 10 ps moves the peak-to-peak delays by under 0.03 ps against 2 ps, in a quarter of the time.
tran 10p 200.9n 0 10p
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(a) v(x) v(vddh) v(vdd)
.endc
.end
