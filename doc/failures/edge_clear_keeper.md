# Edge records not cleared at the slow corner

## What failed

At ss, 1.62 V and -40 C the edge bench stopped at the second frame: REQX and REQY stayed high from the first conversion on, and SIGN came back high after every clear.

## Cause

The clear discharges ys, and the pfet XMP23 then pulls the record node qbs up against the weak nfet keeper XMN25, which still sees qs high. At this corner the pfet is so much weaker than the nfet that qbs reached only 0.7 V in the 0.43 ns of the clear, and the keeper pulled it back once the clear ended. At typical the ratio held, so the bench passed there.

## Fix

The keeper of each record is in series with an nfet driven by clrb (XMN26, XMN36), so it lets go for the length of the clear and XMP23 meets no opposition. The bench now passes at ss_cold, tt and ff_hot.

## Run that showed it

The edge bench through `signoff sim` at `--corner ss_cold`, with a configuration in a scratch folder that adds the edge bench to signoff/tdc.toml.
