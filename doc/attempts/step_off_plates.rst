Gain step off-state capacitance, first attempt: the MIM's plates
================================================================

The 10 pF MIM of ``ip/lna_step.sp`` was drawn with its top plate at OUT and then with its
bottom plate at OUT, and with a bottom plate wider than the top to shield the top plate's
fringe. Each was extracted and simulated by ``signoff run signoff/lna_step.toml`` (the
``step`` testbench, extracted): 141 fF with the top plate at OUT, within 1% of that with the
bottom plate at OUT, and 144 to 150 fF with the wider bottom plate, against at most 60 fF.
Whichever plate faces the switch reaches OUT through 10 pF, so the plate order can't remove the
switch's and rppd's capacitance. The design failures note, section Gain step off-state
capacitance, keeps the whole account.
