# Transient benchmark

Run: `.venv/bin/python benchmarks/transient.py` at commit bff62d2 on 2026-12-22 (UTC), host with 8 cores.

The full, reduced and plain netlists of each cell are simulated with one transient deck from the characterisation deck builder (sim.tran_deck), with the kit's combined models at section tt, 1.8 V and 25 C. The three decks of a cell differ only in their .include line. Each deck runs one arc for a rising and a falling input edge at the centre slew and load of the kit's index values for that arc. The reduced netlist is the f_max order netlist under build/reduced/fmax, and the plain netlist is the LVS netlist without resistors or capacitors. The netlists are copied to build/bench/netlists when the run starts and the decks include the copies, so a rebuild during the run changes neither the counts nor the timing. Decks, logs and CSV files of the run are written under build/bench.

| cell | arc | side inputs | slew (ns) | load (pF) |
|---|---|---|---|---|
| buf_8 | A to X | none | 0.223607 | 0.05 |
| mux4_1 | A0 to X | A1=0, A2=0, A3=0, S0=0, S1=0 | 0.122474 | 0.00897616 |

## Netlist size

| cell | netlist | nodes | resistors | capacitors | negative resistors | negative capacitors |
|---|---|---|---|---|---|---|
| buf_8 | full | 194 | 216 | 192 | 0 | 0 |
| buf_8 | reduced | 94 | 466 | 536 | 0 | 444 |
| buf_8 | plain | 7 | 0 | 0 | 0 | 0 |
| mux4_1 | full | 204 | 206 | 219 | 0 | 0 |
| mux4_1 | reduced | 115 | 196 | 291 | 0 | 161 |
| mux4_1 | plain | 24 | 0 | 0 | 0 | 0 |

## CPU time

CPU time is the time on a CPU of the ngspice process, read from /proc by a probe that the deck starts just before its first transient and again after its last measurement, so the model library load is left out. ngspice's own transient analysis time (rusage) is wall time, and the CPU time of a deck that only loads the models varies by more than the transient takes, so neither is used. Each netlist ran 7 times with one ngspice thread. The runs of one cell ran one after another, with at most 2 ngspice processes at a time.

| cell | netlist | median (ms) | ratio to full | runs (ms) |
|---|---|---|---|---|
| buf_8 | full | 197.8 | 1.00 | 165.6, 197.8, 230.8, 203.0, 178.1, 267.0, 174.2 |
| buf_8 | reduced | 311.3 | 1.57 | 393.2, 235.4, 311.3, 250.0, 378.9, 246.0, 317.4 |
| buf_8 | plain | 55.0 | 0.28 | 53.6, 55.0, 55.0, 55.3, 54.1, 58.4, 108.6 |
| mux4_1 | full | 192.0 | 1.00 | 171.8, 192.0, 173.1, 191.5, 284.1, 224.0, 222.4 |
| mux4_1 | reduced | 230.4 | 1.20 | 257.0, 214.4, 218.8, 221.5, 230.4, 230.9, 233.6 |
| mux4_1 | plain | 72.5 | 0.38 | 65.7, 73.8, 72.5, 104.5, 67.3, 73.7, 71.8 |

## ngspice counts

Transient time points (accepted and rejected) and iterations are summed over both edges, as rusage prints them. They were the same in every repeat.

| cell | netlist | time points | iterations |
|---|---|---|---|
| buf_8 | full | 471 | 1467 |
| buf_8 | reduced | 482 | 1501 |
| buf_8 | plain | 427 | 1331 |
| mux4_1 | full | 427 | 1350 |
| mux4_1 | reduced | 432 | 1367 |
| mux4_1 | plain | 431 | 1376 |
