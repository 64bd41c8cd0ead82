Gain step off-state capacitance, second attempt: a smaller MIM and narrower switches
===================================================================================

The MIM was cut to 5 pF with switches of 60 to 90 um and rppds of 34 to 80 um, and to 4 and
6 pF, each drawn, extracted and simulated in the whole amplifier (``sp`` and ``lg`` at slow_hot
and fast_cold, extracted core and step). The best reached 125 to 130 fF at OUT against at most
60 fF, with S21 at slow_hot of 10.08 to 10.45 dB. The switch, the rppd and their landing then
dominate, and a narrower switch needs a smaller rppd to keep the step, whose wider landing gives
the capacitance back. Below about 5 pF the MIM's reactance also tilts the step across the band.
The design failures note, section Gain step off-state capacitance, keeps the whole account.
