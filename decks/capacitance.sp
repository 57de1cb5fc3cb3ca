* INPUT CHARGE
* Charge drawn from the pin's own source over each edge; capacitance is charge over swing.
meas tran qrise integ i({{ source }}) from={{ rise_from }} to={{ rise_to }}
meas tran qfall integ i({{ source }}) from={{ fall_from }} to={{ fall_to }}
