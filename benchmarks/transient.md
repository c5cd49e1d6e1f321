Run: `.venv/bin/python benchmarks/transient.py` at commit b19d8b0+changes on 2026-12-22 (UTC), host with 8 cores.

# Transient benchmark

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
| buf_8 | full | 185.8 | 1.00 | 211.4, 182.6, 272.9, 181.8, 195.4, 185.8, 169.2 |
| buf_8 | reduced | 256.1 | 1.38 | 254.7, 266.5, 258.9, 244.5, 256.1, 252.6, 257.0 |
| buf_8 | plain | 57.8 | 0.31 | 63.2, 56.2, 57.8, 77.1, 55.3, 84.9, 54.4 |
| mux4_1 | full | 183.5 | 1.00 | 183.5, 189.4, 192.8, 177.8, 170.5, 168.0, 184.9 |
| mux4_1 | reduced | 219.5 | 1.20 | 214.2, 232.1, 325.6, 218.7, 219.5, 207.8, 276.9 |
| mux4_1 | plain | 81.6 | 0.44 | 131.8, 96.9, 74.4, 70.3, 91.5, 81.6, 67.2 |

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
