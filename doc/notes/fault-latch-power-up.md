# Fault latch set at power-up

With VCTL applied while EN_H was already high, the supervisor's fault latch came up set and held SAFE_H until EN_H fell. This is the safe state, but it hid the release of SAFE_H in the first supervisor testbench. The testbench now takes EN_H low while VDD is absent, as the chip does when its core supply starts, and the latch is cleared by that low level.
