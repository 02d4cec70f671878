# Steady ripple read on the start-up burst

## What was seen

In the CI run of commit baff186 the steady bench printed a ripple of 107.7 mV at ff_hot in the 2.0 V
range, against 65 to 66 mV for every later limit cycle of the same waveform. The bench's window opened
at 0.6 us and took the peak to peak over all whole limit cycles after it.

The same deck run to 4.4 us (`signoff sim signoff/boostpump.toml steady --corner ff_hot --at
range_sel=0`, uncommitted working tree of branch wip-benches on commit 49aacf4, extracted core) shows
why. DEC is high from the start, because VOUT is preset 100 mV above the target, and first rises again
at 0.616 us. The cycle from 0.616 to 1.166 us holds the burst of the first full-rate cycles, with
107.7 mV of peak to peak and a mean of 2.020 V. The cycles after it are 300 to 350 ns long, with 64.2
to 68.2 mV and means of 1.9995 to 2.0061 V.

## Cause

The window started at a fixed time, before the loop had settled, and its ripple was the peak to peak
of the whole window, so the burst and any slow wander of the mean counted as ripple.

## Fix

The steady bench opens its window at the end of the second limit cycle after the first high decision
(a limit cycle runs from one rising edge of DEC to the next), takes the mean and error over the whole
limit cycles from there to the end of the run, and gives the ripple as the worst peak to peak of a
single limit cycle. The window must span 2 us, or the bench fails. The run is 4.0 us instead of 3.2
us: at ff_hot in the 2.0 V range the window then spans 2.75 us (1.166 to 3.916 us), with a ripple of
68.2 mV and an error of 0.13 % (`signoff sim signoff/boostpump.toml steady --corner ff_hot --at
range_sel=0`, commit a7112a1, extracted core). The power, stress and reverse-charge figures keep their
window from the start of the main pump.

The model in the same bench droops more slowly through the lead than the transistors, so its DEC first
falls at 1.32 us and its steady cycles begin at 1.72 us. From the same start and with a 4.0 us run its
window would hold 2.05 us, so the model runs to 5.0 us, which costs about a second of Icarus time.
