bittap lock bench at a clock duty of 55 % (the clock buffer's allowed edge of 50 +- 5 %)
* A second review of the plan found that a start-up handing over to UP just above D = T/2 with a 45 % duty runs
* the loop back to code 0 (PHI0 and PHI8 never high together, so the hold latch never closes and UP reads 0);
* the controller's twelve boost steps carry D past that zone. This deck is lock.inc with the duty changed.
.include lock.inc
.param duty=0.55
.end
