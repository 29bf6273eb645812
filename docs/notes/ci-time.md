# DR-10: CI's time with the stock ngspice

- Symptom: a run of `.ci/run` in a clean clone, with only PATH, PDK_ROOT, PDK and an empty HOME in its
  environment, stopped every whole-circuit run at the bench's 60-minute limit. The `lock` runs (1060 ns then)
  and the `codes` runs had not finished. The same decks had run in 8 to 13 minutes while designing.
- Cause: the machine's `ngspice` is a wrapper. Sessions get a faster build (FARM_NGSPICE=1), and CI runs the
  stock ngspice 45 build. Measured here on the lock deck at tt (FARM_NGSPICE=0 against the session's build):
  - set-up (parsing and model binning) took 12 s;
  - the transient took about 5 s per nanosecond with the default sparse solver, against about 0.65 s;
  - the process holds about 1.3 GB, against 0.12 GB.
  The whole circuit has about 1,600 BSIM4 devices; 720 of them are the line's varactor units.
- Fix, first part:
  - KLU for every simulation (`[spice] options = "klu"`, about 3 s per nanosecond on the stock build);
  - the lock run cut to 940 ns (conversion pulses from cycle 170, after lock at every corner);
  - the line bench at three cycles a code (512 ns);
  - the trim search at 3.5 cycles a run (a 2.5-cycle version read the first cycle, which starts from the
    operating point, and gave a DNL about 0.04 LSB higher at tt; it was dropped);
  - the codes run starting its edges 20 ns after the load;
  - a 40 ps step limit on the long whole-circuit runs (lock, codes, step, power), about 16 % fewer time points
    (a 50 ps limit moved an edge by 4 ps against 20 ps, in a 100 ns test);
  - the line sweep and the two 1 us duty-cycle starts moved to `make design` (signoff/extra/design.toml), with
    their results recorded in the README and in duty-start.md.
- What stays open: the estimate for CI on 8 cores is still well above the 30-minute aim. It is about 780
  core-minutes on the stock build, about 100 minutes on 8 cores. The 80 dnl samples take about 300 (one corner's
  20 samples took 9.5 minutes of 8 cores on the stock build), the four lock runs about 180, and codes and step
  about 240. That is close to CI's 120-minute limit, and a 2-core machine could
  not run it. This estimate comes from short runs: 40 ns of the lock deck on the stock build, under load. No
  whole CI ran on the stock build after these cuts, for lack of time. The
  run time that `.ci/run` prints is the figure. The next step is the plan's own: move long records to the
  model, and let the whole-circuit benches find their code with fewer and shorter runs (listed in
  signoff/pending as `ci_time`).
