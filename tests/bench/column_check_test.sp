Known answers of the column check: mean currents against commands, worst in LSB
* Two windows of 1 us. Each case sets the currents through the probes and the worst error it expects.
IP 0 P DC 0
IN 0 N DC 0
VPROBEP P 0 0
VPROBEN N 0 0
.control
set starts = ( 0.2u 1.2u )
set ends = ( 0.8u 1.8u )
set cmd_p = ( 0.02 1 )
set cmd_n = ( 1 0.51 )
set lsbs = ( 5 5 )

* case: P 1.5 nA high in window 1, N 2.5 nA low in window 2, worst 0.5 LSB
* case: the same errors the other way round, worst 0.5 LSB again
* case: P twice its command in window 2, worst 200 LSB
* case: N with the wrong sign in window 1, worst 400 LSB
set p1 = ( 21.5n 17.5n 20n 20n )
set p2 = ( 1u 1u 2u 1u )
set n1 = ( 1u 1u 1u -1u )
set n2 = ( 507.5n 511.5n 510n 510n )
set want = ( 0.5 0.5 200 400 )
let case = 0
foreach expected $want
  let case = case + 1
  set c = $&case
  alter @ip[pulse] = [ $p1[$c] $p2[$c] 1u 1p 1p 2u 4u ]
  alter @in[pulse] = [ $n1[$c] $n2[$c] 1u 1p 1p 2u 4u ]
  tran 10n 2u
.include bench/lib/column_check.sp
  if abs(worst - $expected) lt 0.01
    echo "column_check case $c: PASS worst $&worst LSB"
  else
    echo "column_check case $c: FAIL worst $&worst LSB, expected $expected"
  end
  destroy all
end

* a window past the end of the run must give no figure
set starts = ( 0.2u 3u )
set ends = ( 0.8u 3.5u )
tran 10n 2u
.include bench/lib/column_check.sp
if all_measured lt 0.5
  echo "column_check missing window: PASS"
else
  echo "column_check missing window: FAIL a figure was printed"
end
.endc
.end
