comparator trip point at the replica, kickback included
* The DAC holds code 16 and vref sits at the replica's own level, so an ideal comparator would trip
* at 0 V. A source in series with the replica input steps by 0.5 mV before each firing, from -4 mV
* upwards, and trip_mv is the step at which the decision first turns high. The comparator's kick
* lands on the real replica node and on the RC copy, as it does during calibration.

vsupply vdd 0 {vdd}
.option trtol=1
.param vstart=0.9

* reference and DAC at code 16
xref vbp vbu vdd 0 bias_ref
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vhalf half 0 0
xdac code0 code1 code2 code3 code4 half vbp vbn replica vdd 0 idac
cw_vbn vbn 0 45f
cw_replica replica 0 8f

* stepped source in series with the replica input, 0.5 mV a firing from 50 ns
bstep sensed replica v = -4m + 0.5m*floor(max(time - 15n, 0)/20n)
xcomparator sensed vref comparator_clock decision vdd 0 comparator

* vref through 1 kohm, decoupled on chip, at the replica's level
vref_source vref_bench 0 {vstart}
rref vref_bench vref 1k
xcd1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vref vref 0 8f

* comparator clock, 50 MHz, 100 ps edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
rclock clock_source comparator_clock 50

.control
* vref at the replica's level with code 16
op
let replica_level = v(replica)
echo "replica_volts = $&replica_level"
alterparam vstart = $&replica_level
reset
tran 0.1n 400n

* first high decision, read 9 ns after each firing
let step = 0
let trip = 99
while step lt 18
  let moment = 29e-9 + step*20e-9
  meas tran decided find v(decision) at=$&moment
  if decided gt 0.9
    if trip gt 98
      let trip = -4 + 0.5*step
    end
  end
  let step = step + 1
end
echo "trip_mv = $&trip"
.endc
.end
