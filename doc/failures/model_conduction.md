# Stage fit without the conduction fraction

The first fit of the stage took R_FSL(n) as (loop1 + loop2)/2 of the DC loop resistances and
fitted R_SSL alone to the charge per fire of the six codes (stage_fire deck, tt, working copy).
No single R_SSL matched them. Code 5 needed about 47 ohm and code 0 about 340 ohm, against
the 25 ohm that 1/(4 Cfly f_sw) gives.

Cause: a phase conducts from the fall of EVAL to the next edge, less the driver delays, so the
switches are on for about 0.7 of each decision and not for all of it. At code 0 the loop time
constant (about 200 ns) is far above the decision, so the stage sits in the fast-switching limit
and the missing on-time shows up as a higher resistance. Seeman's R_FSL is sum R_i a_i^2 / D_i,
and the first fit had put D_i = 1/2 of the cycle where the real fraction is smaller.

Fix: the fit now takes R_FSL(n) = (loop1 + loop2) / (2 duty) and fits duty and R_SSL together by
least squares of the relative charge misfit over the six codes. It gave duty 0.73, R_SSL 27.5 ohm
and an rms misfit of 2.6% on those charges, and it fails when duty leaves (0, 1] or R_SSL^2 is not
positive.
