# DR-20: the lock rows read over a window fixed by the lock event

## Symptom
`lock.delay_error_ps` could not exceed its 150 ps limit. It was read from the first cycle after which |D - T|
stayed within 150 ps to the end of the run, and the deck stopped once its last 60 cycles were in that band. The
run's length and the figure's window were both chosen by the pass condition. At ss_hot the loop entered the band
at cycle 36, left it at cycles 52 to 55 (+198 ps, the boost's overshoot) and the row read 145.5 ps (CI-5).

## Cause
Lock was defined by the figure that the row judges.

## Fix
Lock is now an event that no row judges: the first reversal of the register's direction among its tracking
steps. The climb and the twelve boost steps are left out, and so is the change from the boost's last up-step to
the first tracking step, since an overshoot tracked back is not yet lock. The boost's first step is the first step
taken while HALF read low at the PHI0 edge before it, which is the cycle at which the controller's synchronised
HALF reads 0 (rtl/dll_ctrl.sv). The deck finds the event as the run goes (benches/lock.inc) and ends 3.5 cycles
after a window of 64 cycles that follows it, or 200 cycles after the reset release plus the window if no event
comes, which fails the bench.

`bittap.measure` finds the same event from the saved codes and HALF, and reads every lock row over the window:

| figure | read over |
|---|---|
| delay_error_ps, codes_after_lock | the 64 cycles after the event |
| delay_periods, codes_settled, settled_error_ps | the window's last 32 cycles |
| conv_error_lsb | the first 16 input edges after the event |
| lock_cycles | first cycle from which \|D - T\| <= 150 ps to the window's end, from the reset release |
| lock_event_cycles | the event, from the reset release (no row) |

A window shorter than 64 cycles, no event, a code that moves by more than one position between two cycles, or a
window whose last cycle lies outside the band, fails the measure. The tests hold an excursion of 151 ps inside the
window in both orders with a smaller one, and a negative settled worst.

## Results
Run LOCK-1 is `signoff sim signoff/bittap.toml lock` at one corner each, on the extracted line, with the new
deck and measure and the CKC load of DR-27. The phase detector was then being changed for DR-23, so these
figures record the deck's behaviour. The final CI run's figures are in the README.

| corner | event (cycles) | lock_cycles | delay_error_ps | settled_error_ps | codes at the event |
|---|---|---|---|---|---|
| tt | 101 | 90 | 70.0 | 69.7 | 24 to 23 |
| ss_hot | 65 | 53 | 55.3 | 55.3 | 9 to 10 |
| ss_cold | 89 | 77 | 36.4 | 36.4 | 3 to 4 |
| ff_cold | 157 | 145 | 50.1 | 49.6 | 38 to 37 |

At ss_cold the boost carried the register 12 codes up and the loop tracked back down for 9 steps before the
reversal. The error that CI-5 read there (119.7 ps) came from that approach, which the window now leaves out.
The ff_cold run is 229 cycles long (157 + 64 + 3.5 from the reset release), against 205 in CI-5.
