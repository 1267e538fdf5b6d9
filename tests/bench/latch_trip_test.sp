Known answers of the latch trip search on a stand-in whose CMP is high below trip_true (sense 1)
.param vin=0 trip_true=3.7m sense=1
VDD VDD 0 1.8
BCMP CMP 0 V = {(sense*(trip_true - vin) > 0) ? 1.8 : 0}
RCMP CMP 0 1k
.control
set vdd_v = 1.8
set trip_low = -25m
set trip_high = 25m
set trip_steps = 10
set t_step = 0.1n
set t_stop = 2n
set t_read = 1n

.include bench/blocks/latch_trip.sp
let trip_error = abs($trip - 3.7m)
if $trip_valid = 1 & trip_error lt 30u
  echo "latch_trip positive trip point: PASS"
else
  echo "latch_trip positive trip point: FAIL $trip V, expected 3.7 mV"
end

alterparam trip_true = -2.3m
.include bench/blocks/latch_trip.sp
let trip_error = abs($trip + 2.3m)
if $trip_valid = 1 & trip_error lt 30u
  echo "latch_trip negative trip point: PASS"
else
  echo "latch_trip negative trip point: FAIL $trip V, expected -2.3 mV"
end

alterparam trip_true = 40m
.include bench/blocks/latch_trip.sp
if $trip_valid = 0
  echo "latch_trip trip point outside the bracket refused: PASS"
else
  echo "latch_trip trip point outside the bracket refused: FAIL gave $trip V"
end

alterparam trip_true = 3.7m
alterparam sense = -1
.include bench/blocks/latch_trip.sp
if $trip_valid = 0
  echo "latch_trip CMP of the wrong sense refused: PASS"
else
  echo "latch_trip CMP of the wrong sense refused: FAIL gave $trip V"
end
.endc
.end
