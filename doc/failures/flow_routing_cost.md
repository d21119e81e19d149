# Flow too slow for the CI budget

## What failed

The flow bench routes the converter logic to 0 violations, but a run takes 57 CPU-minutes (3385 s user and 46 s system, 31.6 minutes on two cores). The rest of the CI is already close to its 200 CPU-minutes, so the flow must cost no more than about 10 CPU-minutes to be part of it. Detailed routing took 43 CPU-minutes of that run and global routing 8.

## Cause

Most of the time goes into pin access and into the first four iterations of detailed routing. Neither depends much on the floorplan, and the machine (2.0 GHz Xeon, shared with other runs) is slow for both.

| Step | CPU time |
|---|---|
| pin access, on every call | 7.0 to 7.9 min |
| detailed routing, iterations 0 to 3 | 7.0, 6.9, 5.9 and 5.0 min |
| detailed routing, later iterations | under 1 min |
| synthesis, floorplan, placement and clock tree | 4.2 min |

Pin access ran three times: in the global route stage, at the start of detailed routing, and again in the reroute after antenna repair, which had added two diodes for two antenna violations. Each call analyses 255 to 264 unique instances (151 masters, about 2,200 pins) and takes about 0.5 s of CPU per unique instance. The analysis of the 4,299 row groups that follows takes another 3 CPU-minutes.

Iteration 0 of detailed routing starts with 3552 violations, most of them shorts (2280) and spacing violations (537) on met1, and it takes three more iterations to come down to a few. Global routing uses 44 % of met1 and 43 % of met2, but less than 9 % of met3 and met4.

The following were tried on the saved databases and did not help enough.

| Change | Effect |
|---|---|
| denser core (45 % utilization, place density 0.60) | pin access 7.9 CPU-minutes. Iterations 0 to 3 took 9.6, 9.5, 9.8 and 8.0 CPU-minutes, from 4605 violations |
| removing the power grid before pin access | no change in the pin phase |
| routing layers met1 to met3 or met1 to met4 | the same 264 unique instances |
| removing all cells of drive 6 to 16 (163 instances) | the pin phase barely shorter |
| removing the adders and multiplexers (568 instances) | the pin phase about a third shorter |
| `-min_access_points 2` | pin access 4.7 CPU-minutes in place of 7.0 |
| `-min_access_points 1` | fails with DRT-0085 (no access pattern for `fa_2`) |

## Fix

None is in place. The tree keeps the setting of the third run below (30 % utilization, place density 0.45, the stock detailed route), whose figures the README records. Reusing the global route's access points in detailed routing (`-no_pin_access`, with the antenna reroute done without it so that new diodes get access points) saves one pin access call, but with the denser core of the fourth run the whole flow still took 65 CPU-minutes, and the combination with the sparse core has not been run.

The flow costs far more than 10 CPU-minutes, so it runs as `make flow` outside CI, and its rows are listed as not measured in CI. Closing the gap needs a faster pin access and a first routing iteration with far fewer met1 shorts. Untried options include a smaller set of masters (DONT_USE), a higher layer adjustment for met1 in the global route, and a single-corner hold repair.

## Runs that showed it

| Run | Setting | CPU time (user + system) | Wall time | Setup | Hold | Violations |
|---|---|---|---|---|---|---|
| third flow run | 30 % utilization, stock detailed route | 3385 s + 46 s | 31.6 min | −3.98 ns | +0.169 ns | 0 |
| fourth flow run | 45 % utilization, `-no_pin_access` with `post_route.tcl` | 3855 s + 45 s | 35.7 min | −3.86 ns | +0.170 ns | 0 |

Both are `signoff sim` of the flow bench at tt with `-j 2`, timed with `/usr/bin/time -v`. In the fourth run the repair after detailed routing added two diodes, and the reroute through `post_route.tcl` computed their access points and ended with 0 violations. The pin access experiments ran `pin_access` alone on the clock-tree database of the denser core.
