Bench columns against their commands, bottom, middle and top of each range, after full-scale steps
.include bench/lib/column.sp

VCOL VCOL 0 {vdd}
VREF VREF 0 0.8

* both columns into the reference through current probes
XCOLP COLP VCOL CTRLP boas_column
XCOLN COLN VCOL CTRLN boas_column
VPROBEP COLP VREF 0
VPROBEN COLN VREF 0

* commands, 1 V per uA, a new one every period as at each LOAD edge
* low range: 1 us periods, each level after a full-scale step
VCTRLP CTRLP 0 PWL(0 1 1u 1 1.001u 0.02 2u 0.02 2.001u 1 3u 1 3.001u 0.51 4u 0.51
+ 4.001u 10 4.3u 10 4.301u 0.2 4.4u 0.2 4.401u 10 4.5u 10 4.501u 5.1 4.6u 5.1)
VCTRLN CTRLN 0 PWL(0 0.02 1u 0.02 1.001u 1 2u 1 2.001u 0.51 3u 0.51 3.001u 0.02 4u 0.02
+ 4.001u 0.2 4.3u 0.2 4.301u 10 4.4u 10 4.401u 5.1 4.5u 5.1 4.501u 0.2 4.6u 0.2)

.control
tran 1n 4.6u
* each case: column, window start, window end, command in uA, LSB in nA
* windows are the integration windows that follow a 300 ns or 30 ns reset
set starts = ( 1.3u 2.3u 3.3u 4.331u 4.431u 4.531u )
set ends = ( 1.9u 2.9u 3.9u 4.391u 4.491u 4.591u )
set cmd_p = ( 0.02 1 0.51 0.2 10 5.1 )
set cmd_n = ( 1 0.51 0.02 10 5.1 0.2 )
set lsbs = ( 5 5 5 50 50 50 )
.include bench/lib/column_check.sp
.endc
.end
