* model_crep: replica and data bitline capacitance, and the replica wordline's coupling into its bitline
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.csparam vdd_c = {vdd}
.param v_trip = 0.78
.param t_ramp = 0.5n
.param wl_ramp = 0
.csparam v_trip_c = {v_trip}

* A 10 Gohm shunt on every node lets the first time point converge with the data column
* forced (the transient stopped at its initial point without it); 0.1 nA a node at 1 V.
.option rshunt=1e10

* supply, the forced bitlines and the replica wordline
* With wl_ramp = 0 the wordline is on and the bitlines are forced from VDD to the trip
* in t_ramp; with wl_ramp = 1 the bitlines stay at VDD and the wordline rises in t_ramp.
* Each charge is a capacitance's share, the same for both ramps, plus the cells' DC
* current's, which grows with t_ramp, so two ramps of each kind separate them.
vsup vdd 0 dc {vdd}
vrbl rbl_s 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + t_ramp} {wl_ramp * vdd + (1 - wl_ramp) * v_trip}
+ {1n + t_ramp} {wl_ramp * vdd + (1 - wl_ramp) * v_trip})
vrwl rwl_rep 0 pwl(0 {(1 - wl_ramp) * vdd} 0.5n {(1 - wl_ramp) * vdd} {0.5n + t_ramp} {vdd} {1n + t_ramp} {vdd})

* replica column as drawn, precharge off
* The replica's own wordline driver is left unloaded: the bench drives the column's wordline.
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl_data vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rwl_rep rbl_rep vdd 0 jerram_array
xrep vdd vdd rwl_drv rbl_rep done vdd 0 jerram_replica
vm_rep rbl_s rbl_rep 0

* data column 15 with its periphery, forced alike, for the data path check
xcol15 vdd 0 0 vdd vdd vdd rbl_data so15 dout15 vdd 0 jerram_column
vm_data rbl_s rbl_data 0

.save i(vm_rep) i(vm_data)
.control
set num_threads=1

* bitline ramps, 0.5 and 1.5 ns
tran 10p 1n 0 50p
meas tran q_1 integ i(vm_rep) from=0.5n to=1.0n
meas tran q_data_1 integ i(vm_data) from=0.5n to=1.0n
set q_1_saved = "$&q_1"
set q_data_1_saved = "$&q_data_1"
alterparam t_ramp = 1.5n
reset
tran 10p 2n 0 50p
meas tran q_2 integ i(vm_rep) from=0.5n to=2.0n
meas tran q_data_2 integ i(vm_data) from=0.5n to=2.0n
set q_2_saved = "$&q_2"
set q_data_2_saved = "$&q_data_2"

* wordline ramps, 0.2 and 0.6 ns
alterparam wl_ramp = 1
alterparam t_ramp = 0.2n
reset
tran 5p 0.7n 0 20p
meas tran q_wl_1 integ i(vm_rep) from=0.5n to=0.7n
set q_wl_1_saved = "$&q_wl_1"
alterparam t_ramp = 0.6n
reset
tran 5p 1.1n 0 20p
meas tran q_wl_2 integ i(vm_rep) from=0.5n to=1.1n

echo "q_1 = $q_1_saved"
echo "q_2 = $q_2_saved"
echo "q_data_1 = $q_data_1_saved"
echo "q_data_2 = $q_data_2_saved"
echo "q_wl_1 = $q_wl_1_saved"
echo "q_wl_2 = $&q_wl_2"
.endc
.end
