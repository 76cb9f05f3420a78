# Sequencer looped on a falling flag that stayed high

In development runs of the whole macro at tt, FALL_H rose again 0.25 to 0.33 us after every re-arm in a hold, and the clock never stopped. The sequencer answered each falling flag after the first drain by dropping DET_RUN for a four-clock settle and releasing the detector again, and it also ORed FALLING straight into CLK_REQ. A flag that the detector held or raised again through that short re-arm therefore kept the re-arm path and the clock running for as long as it lasted. In Icarus, with the falling flag held high for 10 us, the first sequencer ran 160 clocks and released the detector 31 times after the first drain, and before the first drain it swapped the holds back and forth every six clocks.

The falling flag now counts only before the first drain, where it swaps the holds as before, and only if it was low at the clock that released the detector. A new `swappable` flop records this, and CLK_REQ takes FALLING only through it. After the first drain a falling flag neither requests the clock nor changes the phase, so the hold waits for the next peak with the clock stopped. The testbench detector can keep its falling flag through the detector reset or raise it 300 ns after each release, and the cases check that the clock then stays stopped for 10 us.
