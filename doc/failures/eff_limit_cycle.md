# Efficiency at 1.8 mA measured across code changes

The eff_1m8 post took its figure from 3.5 us to the end of the 6 us run without looking at the
code. A rerun at tt (`benches/eff_1m8.sp` with bypass, schematic) showed code 3 until 4.18 us and
code 4 after it, so part of the span belonged to another code. At fast the code went 2, 3, 5 and
4 at window ends of 2.45, 4.05 and 5.65 us, and the 62.4% of the clean-clone run at 0432ff8 is an
average over three codes.

Fix in the bench: the load steps to 1.8 mA at 0.6 us, before the first window starts, so that
the first window counts it whole, and the post takes its span only after the last change of
code and fails when less than 1.2 us is left. At tt and slow the code then settled at 4 from
2.63 and 2.76 us.

At fast the code does not settle. With the load from 0.6 us it went 2, 4, 5, 4 at 2.48, 4.08
and 5.68 us. Code 4 counted about 40 fires a window, at or above UP_4 = 39, and code 5 about 18,
at or below DOWN_5 = 20, so the controller cycles between the two codes. At fast and 3.3 V the
capacity of code 5 is 2.2 times that of code 4 (1.8 times at tt), which breaks the hysteresis
rule of the controller at that corner. At 1.8 mA code 4 counted about 34 fires at tt and 31 at slow.

Fix in the controller: CAP_4 went from 3360 to 3100 uA, which puts UP_4 at 42 and DOWN_4 at 29,
so that code 4 holds 1.8 mA at all three corners, with two counts to spare at fast and one or two
at slow. With it, in eff_1m8 decks made by `signoff sim` and rerun by hand (schematic, transistor
netlist of the controller, bypass), code 4 held from 2.48 us at fast (60.8%) and from 2.63 us at
tt (62.1%). At slow the load step at 0.6 us gave a low decision during the wake-up, and the code
went 5, 3 and 4, the last at 4.34 us, so the run stays at 6 us. The margins are thin, and the
thresholds are still to be retuned across corners and loads with the real-number model and the
controller bench.
