switch: bootstrapped switch on-resistance at three levels

* ------------------------------------------------------------------------
* switch.sp   On-resistance of the bootstrapped switch
* ------------------------------------------------------------------------

.include ../spice/bootswitch.sp

* supply and clock
VDD    vdd  0  PWL(0 0 1u {vdd})
VCK    ckd  0  PULSE(0 {vdd} 2u 1n 1n 3u 6u)
RCK    ckd  ck  1k

* one switch at each level, 10 uA drawn through it
VA3    a3   0  0.3
VA6    a6   0  0.6
VA9    a9   0  0.9
X3     a3   b3  ck  vdd  0  bootswitch
X6     a6   b6  ck  vdd  0  bootswitch
X9     a9   b9  ck  vdd  0  bootswitch
I3     b3   0  10u
I6     b6   0  10u
I9     b9   0  10u
CB3    b3   0  1p
CB6    b6   0  1p
CB9    b9   0  1p

.tran 2n 4.5u
.meas tran drop3 avg par('v(a3)-v(b3)') from=4u to=4.4u
.meas tran drop6 avg par('v(a6)-v(b6)') from=4u to=4.4u
.meas tran drop9 avg par('v(a9)-v(b9)') from=4u to=4.4u
.meas tran ron_0v3_ohm param='drop3/10u'
.meas tran ron_0v6_ohm param='drop6/10u'
.meas tran ron_0v9_ohm param='drop9/10u'
* settling of a 12 pF bank to 0.1 %, the largest capacitor a switch drives
.meas tran settle_12p_ns param='6.91*12p*max(max(ron_0v3_ohm,ron_0v6_ohm),ron_0v9_ohm)*1e9'
.end
