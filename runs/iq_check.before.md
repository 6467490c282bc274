# iq_check with the logic of commit 1075164

The I-lead check bench, as committed with this record, run with rtl/ as committed at 1075164, in which duty_sar resets its codes to 0 and regs resets trim_override to 0. The logic testbench of the bench therefore read trim code 0 on all four phases, and band 8, at the first I-lead check. Every figure is from the extracted qvco_core (Magic, capacitance only, fingers merged) with the schematics of the other cells. The deck starts iq_flop's SR latch and its sense latch in the Q-leads state, so the flop reads 1 only if the phases clock it and it decides I leads.

## Runs

Run from /work/h_iqcheck, two at a time, each on one thread. The first two were started at 2026-12-22 21:54 UTC and the last two at 22:08 UTC:

    signoff sim signoff/donq.toml iq_check --corner slow --at temp=-40 -j 1 --out build/runs/before_slow_m40
    signoff sim signoff/donq.toml iq_check --corner tt -j 1 --out build/runs/before_tt
    signoff sim signoff/donq.toml iq_check --corner slow -j 1 --out build/runs/info_slow
    signoff sim signoff/donq.toml iq_check --corner fast -j 1 --out build/runs/info_fast

Each --corner run also judged the cold rows with its corner moved to -40 C, because --corner takes the place of each row's corners. The slow run's -40 C half printed the same figures as the slow run at -40 C, except cpu_s (16.0 s), and is left out of the tables.

| Item | slow at -40 C | tt | slow | fast |
|---|---|---|---|---|
| Conditions | ss, 1.71 V, -40 C, res and cap high | tt, 1.8 V, 27 C, and at -40 C | ss, 1.71 V, 125 C, res and cap high, and at -40 C | ff, 1.89 V, -40 C, res and cap low, twice |
| Exit code | 1 (rows missed) | 0 | 1 (rows missed) | 0 |
| CPU time, signoff, Python and ngspice | 17.6 s (16.91 s user, 0.72 s system) | 34.7 s (33.34 s user, 1.33 s system) | 35.8 s (34.46 s user, 1.38 s system) | 46.8 s (45.42 s user, 1.37 s system) |
| Wall time | 17.4 s | 34.5 s | 35.6 s | 46.5 s |
| ngspice elapsed, startup and lock runs | 7.4 s and 6.9 s | 7.6 s and 7.3 s, then 7.9 s and 8.3 s at -40 C | 8.4 s and 8.3 s, then 8.2 s and 7.5 s at -40 C | 13.0 s and 9.6 s, then 11.2 s and 9.8 s |

The machine is an AMD EPYC with 8 cores shared with other runs.

## Rows

| Row | Limit | slow at -40 C | tt | tt at -40 C | slow | fast | fast at -40 C |
|---|---|---|---|---|---|---|---|
| iq_check_edges | at least 5 | missed, 0 | met, 6 | | met, 5 | met, 6 | |
| iq_check_lead | at least 1 | missed, 0 | met, 1 | | missed, 0 | met, 1 | |
| iq_check_edges_cold | at least 5 | missed, 0 | | met, 6 | | | met, 6 |
| iq_check_lead_cold | at least 1 | missed, 0 | | met, 1 | | | met, 1 |

## Figures

Copied from each run's command.log, all extracted.

| Figure | slow at -40 C | tt | tt at -40 C | slow | fast | fast at -40 C |
|---|---|---|---|---|---|---|
| logic_check_cycle | 163 | 163 | 163 | 163 | 163 | 163 |
| logic_band | 8 | 8 | 8 | 8 | 8 | 8 |
| logic_trim0_code | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_trim90_code | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_trim180_code | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_trim270_code | 0 | 0 | 0 | 0 | 0 | 0 |
| startup_band | 8 | 8 | 8 | 8 | 8 | 8 |
| startup_edges_clk0 | 0 | 6 | 6 | 6 | 7 | 7 |
| startup_duty_clk0_pct |  | 43.841 | 42.369 | 34.514 | 45.856 | 45.856 |
| startup_edges_clk90 | 0 | 6 | 7 | 6 | 6 | 6 |
| startup_duty_clk90_pct |  | 43.864 | 42.375 | 34.553 | 45.889 | 45.889 |
| startup_edges_clk180 | 0 | 6 | 6 | 5 | 6 | 6 |
| startup_duty_clk180_pct |  | 44.038 | 42.660 | 34.921 | 45.961 | 45.961 |
| startup_edges_clk270 | 0 | 6 | 6 | 6 | 6 | 6 |
| startup_duty_clk270_pct |  | 43.960 | 42.564 | 34.705 | 45.912 | 45.912 |
| startup_lead | 0 | 1 | 1 | 1 | 1 | 1 |
| lock_band | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_edges_clk0 | 0 | 7 | 7 | 6 | 7 | 7 |
| lock_duty_clk0_pct |  | 42.031 | 39.935 | 15.905 | 45.171 | 45.171 |
| lock_edges_clk90 | 0 | 7 | 7 | 7 | 7 | 7 |
| lock_duty_clk90_pct |  | 42.056 | 39.936 | 15.428 | 45.186 | 45.186 |
| lock_edges_clk180 | 0 | 6 | 6 | 6 | 7 | 7 |
| lock_duty_clk180_pct |  | 42.284 | 40.306 | 16.700 | 45.324 | 45.324 |
| lock_edges_clk270 | 0 | 7 | 7 | 6 | 7 | 7 |
| lock_duty_clk270_pct |  | 42.221 | 40.215 | 16.069 | 45.266 | 45.266 |
| lock_lead | 0 | 1 | 1 | 0 | 1 | 1 |
| edges_min | 0 | 6 | 6 | 5 | 6 | 6 |
| lead_min | 0 | 1 | 1 | 0 | 1 | 1 |
| cpu_s | 14.5 | 15.2 | 16.4 | 17.1 | 22.9 | 21.3 |

A duty is printed only for a phase with two rising edges or more in the read window. At slow and -40 C no phase crossed vdd/2 in either run. In the band 0 run, read from its iq_check.raw, every phase stayed between -5.5 and 10.8 mV over the read window and iq_lead stayed at 0, the level at which the deck starts the flop's latch. At slow the band 0 phases were high for only 15 to 17 % of the cycle, so clk270 had fallen before clk0 rose and the flop kept its Q-leads start.
