bittap lock bench: the whole circuit from reset, the controller acting through d_cosim
* The whole deck is lock.inc; this file runs it at the clock's nominal duty of 50 %.
.include lock.inc
.end
