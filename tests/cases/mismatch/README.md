# Measured die tables

Each file in this folder is one die's ring table as the ring mismatch bench
(benches/ring_mc.py) writes it: every band at codes 0 and 255 and the lock
band at its carries, in Hz, ring only, with the die's signed DAC steps at
the carries in frequency-detector counts. For the segmented DAC the lock
band also holds its unary boundaries, derived from the die's DAC sweep and
listed under derived. The file's note gives the run that wrote it. The
tables are kept as measured, so a table may fall with code.

Every file is one case of the logic bench. The bench puts the table on its
corner's stored case (tests/cases/CORNER.json) under that case's load factor,
adds code 128 to the bands that lack it by the table's own interpolation, and
runs cold lock and then the bench's HOLD_WINDOWS windows of TRACK. A second
run (NAME_at_worst_step) scales the table so that 4.25 GHz lies midway
inside the die's worst DAC step on its lock band (its deepest fall where it
has one), which the first run need not reach. Each run prints three lines
(cold lock, TRACK held, lock held). Their misses are listed apart as
die_table_misses and do not count as failures of the logic bench. A new file
adds its cases without any change to the bench.

The model bench at tt also measures jitter tolerance with the tt table of this
folder that has the most negative DAC step (jtol_worst_seed_uipp). A file whose
name starts with new_dac_tt_ is taken before one that starts with old_dac_tt_.

Files are named as follows.

| Name | Content |
|---|---|
| old_dac_CORNER_sSEED.json | The binary DAC before the mend |
| new_dac_CORNER_sSEED.json | The segmented DAC after the mend, as built now (steered cells) |

The new_dac tables were taken again when the DAC's cells became steered:
seed 30 of the segmented DAC before steering gave way to the steered DAC's
worst seeds, seed 10 at tt and seed 4 at ss_cold, from the ring_mc runs that
their notes name. The note key is added when a table is taken into this
folder, and the rest of the file is the bench's own.
