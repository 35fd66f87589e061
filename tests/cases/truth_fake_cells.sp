* Behavioral adder slices for the truth bench tests
*
* The core nodes sn and con hold the complements of S and CO. Step k has its edge at k*6 ns and
* its sample at (k+1)*6 ns, and a planted level holds from 1 ns before that sample to 0.5 ns
* after it, so it also shows whether the bench samples late enough.

* input levels and wanted outputs as 0 or 1 V
.subckt truth_logic A B CI SUM CARRY VDD VSS
ba a1 VSS v = v(A,VSS) > v(VDD,VSS)/2
bb b1 VSS v = v(B,VSS) > v(VDD,VSS)/2
bci ci1 VSS v = v(CI,VSS) > v(VDD,VSS)/2
bcount count VSS v = v(a1,VSS) + v(b1,VSS) + v(ci1,VSS)
bsum SUM VSS v = abs(v(count,VSS) - 1) < 0.5 || v(count,VSS) > 2.5
bcarry CARRY VSS v = v(count,VSS) > 1.5
.ends

* rail outputs, core lows 0.02 V (sn) and 0.04 V (con), core highs 1.17 V and 1.13 V
.subckt truth_ideal_adder A B CI S CO VDD VSS
xlogic A B CI sum carry VDD VSS truth_logic
bs S VSS v = v(VDD,VSS) * v(sum,VSS)
bco CO VSS v = v(VDD,VSS) * v(carry,VSS)
bsn sn VSS v = v(sum,VSS) > 0.5 ? 0.02 : 1.17
bcon con VSS v = v(carry,VSS) > 0.5 ? 0.04 : 1.13
.ends

* S and CO 5 mV either side of 0.9*vdd and 0.1*vdd
* S: step 1 high short, 2 low short, 3 high met, 4 low met
* CO: step 5 high short, 6 low short, 8 low met, 9 high met
.subckt truth_margins A B CI S CO VDD VSS
xlogic A B CI sum carry VDD VSS truth_logic
bs S VSS v = time > 11n && time < 12.5n ? 0.9*v(VDD,VSS) - 0.005 :
+ (time > 17n && time < 18.5n ? 0.1*v(VDD,VSS) + 0.005 :
+ (time > 23n && time < 24.5n ? 0.9*v(VDD,VSS) + 0.005 :
+ (time > 29n && time < 30.5n ? 0.1*v(VDD,VSS) - 0.005 :
+ v(VDD,VSS) * v(sum,VSS))))
bco CO VSS v = time > 35n && time < 36.5n ? 0.9*v(VDD,VSS) - 0.005 :
+ (time > 41n && time < 42.5n ? 0.1*v(VDD,VSS) + 0.005 :
+ (time > 53n && time < 54.5n ? 0.1*v(VDD,VSS) - 0.005 :
+ (time > 59n && time < 60.5n ? 0.9*v(VDD,VSS) + 0.005 :
+ v(VDD,VSS) * v(carry,VSS))))
bsn sn VSS v = v(sum,VSS) > 0.5 ? 0.02 : 1.17
bcon con VSS v = v(carry,VSS) > 0.5 ? 0.04 : 1.13
.ends

* sn low 0.05 V in step 14, then 0.08 V in step 37
* con high 1.12 V in step 10, then 1.09 V in step 46
.subckt truth_core_worst_last A B CI S CO VDD VSS
xlogic A B CI sum carry VDD VSS truth_logic
bs S VSS v = v(VDD,VSS) * v(sum,VSS)
bco CO VSS v = v(VDD,VSS) * v(carry,VSS)
bsn sn VSS v = time > 89n && time < 90.5n ? 0.05 :
+ (time > 227n && time < 228.5n ? 0.08 :
+ (v(sum,VSS) > 0.5 ? 0.02 : 1.17))
bcon con VSS v = time > 65n && time < 66.5n ? 1.12 :
+ (time > 281n && time < 282.5n ? 1.09 :
+ (v(carry,VSS) > 0.5 ? 0.04 : 1.13))
.ends

* the same steps with the two levels swapped, so that the worst comes first
.subckt truth_core_worst_first A B CI S CO VDD VSS
xlogic A B CI sum carry VDD VSS truth_logic
bs S VSS v = v(VDD,VSS) * v(sum,VSS)
bco CO VSS v = v(VDD,VSS) * v(carry,VSS)
bsn sn VSS v = time > 89n && time < 90.5n ? 0.08 :
+ (time > 227n && time < 228.5n ? 0.05 :
+ (v(sum,VSS) > 0.5 ? 0.02 : 1.17))
bcon con VSS v = time > 65n && time < 66.5n ? 1.09 :
+ (time > 281n && time < 282.5n ? 1.12 :
+ (v(carry,VSS) > 0.5 ? 0.04 : 1.13))
.ends

* S and CO both at 0 V in step 13, which enters 111
.subckt truth_both_missed A B CI S CO VDD VSS
xlogic A B CI sum carry VDD VSS truth_logic
bs S VSS v = time > 83n && time < 84.5n ? 0 : v(VDD,VSS) * v(sum,VSS)
bco CO VSS v = time > 83n && time < 84.5n ? 0 : v(VDD,VSS) * v(carry,VSS)
bsn sn VSS v = v(sum,VSS) > 0.5 ? 0.02 : 1.17
bcon con VSS v = v(carry,VSS) > 0.5 ? 0.04 : 1.13
.ends
