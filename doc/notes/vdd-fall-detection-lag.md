# Late SAFE on a falling core supply

The supervisor's VDD detector pulls its sense node up with 5 nA, so the node needs several microseconds to rise once the sensing NMOS lets go. On a 10 us ramp of VDD from the core voltage to 0 V, SAFE_H is forced only at 0.38 V (tt) and 0.41 V (ss_hot), although the DC threshold is 0.56 to 0.73 V. The row vdd_fall_trip (at least 0.5 V) is unmet. A larger pull-up current or a smaller sense-node capacitance would shorten the lag, at a cost in idle power (now 15 nW at tt against 30 nW).
