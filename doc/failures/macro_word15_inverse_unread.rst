Word 15's inverse checkerboard never read back by the macro bench
=================================================================

When the disturb run was merged into the macro bench, its second read pass
was built as 16 pairs of a toggling write to word 15 and a read of words 0
to 15 in turn. The last pair wrote 0x0000 to word 15 and then read word 15,
so word 15 read back its last toggling data instead of its inverse
checkerboard (0xAAAA), and its odd bits were never read as 1 in the whole
run. Word 15 has no Q pins, so nothing else looked at those cells. The count
of compared bits did not show it: each read was compared with the expected
contents, whatever they were.

Cause: the pairs put the write before the read, so the word that the writes
go to could only be read after it had been overwritten.

Fix: the second read pass reads word 15 first, right after the inverse fill
has written it, then each of words 0 to 14 after a toggling write to word
15, and a sixteenth toggling write ends the run. The cycle count, the 16
toggling writes and the 16 readbacks of the disturb row are unchanged.
``tests/test_benches.py`` now checks that every word is read back with its
checkerboard and with its inverse.
