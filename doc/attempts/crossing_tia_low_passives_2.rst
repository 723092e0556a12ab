TIA transimpedance, slow transistors with low passives, attempt 2
=================================================================

The signal half's feedback resistor RF (510 Ω) was raised, the design otherwise unchanged. Run on
the ``tia`` deck as signoff wrote it, with ``tia_rgc`` replaced, schematic:

=============================  ===========  ===========  ===========  ===========
Figure                         RF 510 Ω     RF 600 Ω     RF 690 Ω     Row
=============================  ===========  ===========  ===========  ===========
Crossing, transimpedance       45.45 dBΩ    46.89 dBΩ    48.11 dBΩ    at least 48
Crossing, bandwidth            19.50 GHz    18.62 GHz    17.79 GHz
Slow, transimpedance           49.76 dBΩ    51.02 dBΩ    52.05 dBΩ    at least 48
Slow, bandwidth                16.60 GHz    15.68 GHz    14.81 GHz    at least 16
Fast, bandwidth                23.96 GHz    22.15 GHz    20.46 GHz
Fast, input resistance         17.73 Ω      17.72 Ω      17.73 Ω      20 to 30
Fast, hot, low supply          47.66 dBΩ    48.86 dBΩ    49.80 dBΩ    at least 48
=============================  ===========  ===========  ===========  ===========

RF buys about 0.7 dB for every 0.5 GHz of the slow corner's bandwidth, because RF sets the signal
half's dominant pole against the photodiode, pad and input device. Meeting the crossing takes RF near
690 Ω and leaves 14.8 GHz at slow. The largest RF that keeps 16 GHz at slow (about 570 Ω) gives about
46.4 dBOhm at the crossing. The input resistance does not move, since the input device and booster
set it. Not kept.
