# The amplifier bench measured a at code 0, not at code 3

The amplifier bench set `.param code=3` and then included the trim pins, whose own `.param code=0`
came later in the deck and stood. The te lines were low, so every a_total that the bench printed,
the amplifier_gain row and the crossing record among them, was the gain at code 0. The model's
block fit, written on the same pattern, showed it: the blocks drew 1.84 mA at their operating point
against the macro's 2.40 mA, and te0 and te1 read 26 uV.

Fix: the trim pins' include no longer sets a code. Each deck sets its own (enable_trim.inc sets
code 0 for the trim search to step), so a deck that forgets it stops on an undefined parameter
instead of running at a default. At code 3 a is 4.18 at typical, 3.41 at slow, 4.04
at slow_cold and 4.61 at fast (`signoff sim signoff/coupledecap.toml amplifier --schematic` at the
four corners), against 3.26 at typical at code 0. The two crossing misses of a (2.43 and 2.50) were
code-0 figures, so the crossing record is remade.
