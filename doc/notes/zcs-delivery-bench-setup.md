# Delivery bench drain path and leg names

The delivery bench first drained CP from PA through SAX, as in DRAIN_P. From 2.37 V the drain peaked at only 30.7 mA at tt, and CP may not start above storage (2.4 V at ss). SAX is all NMOS, and near the top of that swing body effect leaves it little overdrive. The bench now drains PB through SBX, whose PMOS half conducts there, as DRAIN_N does in the macro. All three legs then reach their peaks within 0.8% at every corner.

The legs were first named 13m9, 15m and 33m. ngspice reads a word that starts with a digit as a number, so the figures came out as peak_ma_0.013 and so on. The names now start with a letter (p13m9).
