wiltap_lor
==========

Stimulus step limit
-------------------

The stop and restart bench (50 reference cycles, 200 ns stopped, restart) failed at tt with
``tran 5p 608n 0 10p``. ngspice stopped with "Timestep too small" on the reference source branch at
the first edge after the 200 ns flat segment of its PWL (524.875 ns), and it fails again exactly there
on a rerun. With the maximum step left at its default (``tran 5p 608n``, so the step limit equals the
5 ps print step) the same deck runs through at every corner. Long PWL stimuli with flat segments should
therefore be run without a maximum step larger than the print step.
