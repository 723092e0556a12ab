Chain gain, slow transistors with low passives, attempt 2
=========================================================

Every stage's loads were raised by 10.5 % (``R1`` and ``R2`` 950 to 1050, ``R3`` and ``R4`` 800 to
885, each over ``scale``). With active feedback the stage's poles move little for this, so the gain
comes cheaply from the slow corner's bandwidth. Run on the ``amp`` deck as signoff wrote it, with
``ch_stage`` replaced, schematic:

=========================  ==========  ==========  ==========  ==========  ===========  ===========
Figure                     typical     slow        fast        slow, low   fast, high   Row
                                                               passives    passives
=========================  ==========  ==========  ==========  ==========  ===========  ===========
Gain (dB)                  25.75       22.04       27.10       **16.54**   28.99        at least 16
Bandwidth (GHz)            35.87       25.84       44.69       27.22       38.55        at least 22
CH1 bandwidth (GHz)        48.90       38.04       59.01       43.11       49.25        at least 36
Largest peaking (dB)       0.00        0.00        0.04        0.00        **0.14**     at most 0.1
Output level (V)           0.472       0.421       0.511       0.440       0.534
=========================  ==========  ==========  ==========  ==========  ===========  ===========

Before the change the same decks gave 23.81, 19.99, 25.27, 14.03 and 27.34 dB, 38.93 GHz for CH1 at
slow, and 0.04 dB of peaking with fast transistors and high passives.

The crossing is met and every locked row holds, but the stages' Q rises with R, and with fast
transistors and passives at 1.15 (a crossing where every row is met today) CH2 peaks by 0.14 dB
against 0.1. Raising the loads less moves both together: at 8.7 % (1035 and 870) the crossing gives
16.16 dB and CH2 still peaks by 0.12 dB there. The chain's output also sits 16 mV lower at slow,
which the samplers see in the lane but not on their own bench (it drives them at 0.5 V). Not kept.
