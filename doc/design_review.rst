Design review: cases of the second review
=========================================

The second review of the plan (issue 3) raised three cases by reading the plan and the
specification. Each is entered here in the project's words, with the run that shows it and what
was done. Figures name their run and come from the schematic (first-cut transistors with
estimated wire loads).

Case 1: a DC path through a shared DML in precharge
---------------------------------------------------

With one mismatched cell on ML_a and one on ML_b, a virtual ground shared by both halves would join
VDDML, MP1, ML_a, the two stacks, ML_b and MN2 while the key is held through precharge. The plan of
record had already answered this with its finding DR2, and the blocks are built that way: only the
six ML_a cells end on the footed DML, the ten ML_b cells end on VSS (blocks/segment.sp). Status:
already handled. Shown by the energy bench, which holds a key that misses both halves of every
segment through a precharge and prints the VDDML current late in that precharge
(``energy.precharge_current_ua``), kept as the project's own row ``dr2_precharge_current``.

Case 2: reference taps that reach neither level
-----------------------------------------------

A search run separately on the match and on the miss level against taps that lie between them
saturates both searches, so the code would be fixed whatever the levels. The plan of record answers
this with DR1: the replica freezes a matching and a one-bit-miss row at their sense instant and
averages them, and one comparator compares the average with VREF, so a single search finds the
midpoint and the taps only need to span the midpoint with spare codes. Status: already handled.
Shown by the trim bench, which prints both searches' codes and the code chosen; the project's own
row ``dr1_code_in_range`` holds the code two codes away from either end at every corner and seed.

Case 3: function rows that score only WORD_OUT
----------------------------------------------

WORD_OUT starts high and falls only on a detected miss, so a word whose match never arrives in time
would read as a match on WORD_OUT alone. Status: fixed in the word bench. ``word.search_errors``
counts a WORD_OUT dip below VDD/2 on a match, a WORD_OUT that stays high on a miss, and a captured
MATCH bit (taken by the word's capture flop at the real SLE fall, 1.6 ns after the SLE rise) that
differs from the expected match (decml/post.py). The bench also prints
``word.capture_margin_ps``, the time from the later of MATCH_A2 and MATCH_B2 to the SLE fall on
every matching search, kept as the project's own row ``dr5_capture_margin``. A unit test
(tests/test_post.py) shows that a late MATCH counts as an error.
