Loop bench case labels
======================

The first pm_ota deck looped over the cases 2, 1 and 2x and tested `$case eq 2x`. The ngspice
control language compares the two words as numbers, so 2 equalled 2x, the first case wrote its
loop gain under the wrong file name and skipped integrator 2, and the post script stopped on a
missing file. The cases are now the numbers 1, 2 and 3.
