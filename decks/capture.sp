* STATE AFTER THE EVENT
* Recovery, removal and pulse width read the same four values. qend and the extremes always
* return; the crossing tq is missing when Q did not move, which is a failed criterion.
meas tran qend find v({{ q }}) at={{ at_end }}
meas tran qmax max v({{ q }}) from={{ watch }} to={{ stop }}
meas tran qmin min v({{ q }}) from={{ watch }} to={{ stop }}
meas tran tq when v({{ q }})={{ mid }} cross=1 td={{ watch }}
