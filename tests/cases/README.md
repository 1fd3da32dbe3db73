# Test cases written here

Files written by ngspice-45 (`ngspice -b deck.sp`), kept as ngspice writes them, to test the
wrdata reader in `pestrip/wave.py` against the real format.

## wrdata_tran.txt

Columns: time, v(p), time, v(n) (ngspice repeats the scale before each real vector).
Deck:

    wrdata sample: two sources at 1 GHz, opposite phase, unequal amplitudes
    Vp p 0 SIN(0.6 0.2 1e9)
    Vn n 0 SIN(0.6 -0.1 1e9)
    .control
    set num_threads=1
    tran 20p 3n 0 20p
    wrdata wrdata_tran.txt v(p) v(n)
    .endc
    .end

Known answers: v(p) - v(n) = 0.3 sin(2 pi 1e9 t): 1 GHz, peak 0.3 V; v(p) peaks at 0.8 V,
v(n) at 0.7 V.

## wrdata_ac.txt

Columns: frequency, re v(t), im v(t) (a complex vector gives three columns). Deck:

    wrdata sample: parallel RLC driven by a 1 A AC current, v(t) is the impedance
    I1 0 t AC 1
    R1 t 0 1k
    L1 t 0 1n
    C1 t 0 1p
    .control
    set num_threads=1
    ac lin 51 4.98e9 5.08e9
    wrdata wrdata_ac.txt v(t)
    .endc
    .end

Known answers: f0 = 1/(2 pi sqrt(L C)) = 5.0329 GHz, Q2 = w0 R C = 31.62, |Z(f0)| = 1 kohm.

## characterise_slow_hot/

Wrdata files that `pestrip.characterise` had ngspice-45 write at slow_hot (ss, 1.08 V, 85 C),
kept as written, to test `switches_from` and `tank_from`:

- switches_on.txt, switches_off.txt (one solve_check run, `signoff sim signoff/pestrip.toml
  solve_check --corner slow_hot`, schematic of core and its neighbours): frequency, then re and im
  of y0 .. y13 (each switch's series admittance, the mean of the currents into its two sides over
  V_a - V_b) at 11, 12 and 13 GHz, every word pin high (on) or low (off), P, N and the breaks at
  the tank's DC level.  Known answers: bit 13's switch on at 12 GHz, G = 0.2810700 S (3.56 ohm);
  off, C = 0.3208 pF.
- tank_run_p.txt, tank_run_n.txt, tank_idle_p.txt, tank_idle_n.txt (`characterise.tank` at
  slow_hot from the kit's libraries, `Corner.from_kit("slow_hot", "ss", 1.08, 85, ...)`, drawn
  core's joined extraction, 24 December 2026): frequency, re and im of the currents into P and N
  with P driven alone (_p: ypp, ynp) and N driven alone (_n: ypn, ynn), 1 V, the breaks held, EN
  high (run, tail code 16, at the DC level) and EN low (idle).  That run's tank deck printed
  v_dc = 1.079224751052 V.  Known answers from the files: at 12 GHz the running Y_PP is 113.96 mS
  of susceptance and Y_NP -93.05 mS.
