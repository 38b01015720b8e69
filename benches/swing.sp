* cml_latch: single-ended output swing into a fan-out of one, settled in each state

* the stress fixture's drive and load; the windows below follow its pattern
.include stress/cml_latch.sp

.control
stop after 50000
run
if time[length(time) - 1] < 5n
  echo "Error: the transient stopped at its step limit"
end

* each window ends just before D or CK next moves
meas tran q_track_high avg v(q) from=2.85n to=2.95n
meas tran q_track_low avg v(q) from=0.85n to=0.95n
meas tran q_hold_high avg v(q) from=3.85n to=3.95n
meas tran q_hold_low avg v(q) from=1.85n to=1.95n
meas tran qn_track_high avg v(q_n) from=0.85n to=0.95n
meas tran qn_track_low avg v(q_n) from=2.85n to=2.95n
meas tran qn_hold_high avg v(q_n) from=1.85n to=1.95n
meas tran qn_hold_low avg v(q_n) from=3.85n to=3.95n

let swing_q_track = q_track_high - q_track_low
let swing_q_hold = q_hold_high - q_hold_low
let swing_qn_track = qn_track_high - qn_track_low
let swing_qn_hold = qn_hold_high - qn_hold_low
compose swings values $&swing_q_track $&swing_q_hold $&swing_qn_track $&swing_qn_hold
let swing_min_v = vecmin(swings)
let swing_max_v = vecmax(swings)
print swing_q_track swing_q_hold swing_qn_track swing_qn_hold
print swing_min_v swing_max_v
.endc
.end
