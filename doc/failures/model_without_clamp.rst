Model without the rail clamp
============================

Seen in the model bench's restart case at tt (make bench BENCH=model
CORNER=tt on the commit that added the case and the row model_restart, the
blocks as schematics): en low for 1.5 us in regulation left the model's rail
at 3.92 V, so its restart time was 0 us against the transistors' start-up
of 5.67 us, an error of 100 % against the 15 % of the row.

Cause. taibs_railclamp empties the chip's rail whenever en or rst_n is low or
lost is high, and the chip then restarts as from power-up. The clamp was
added to the design after the model was written, and the model gained the
detector's lost but nothing for the clamp, so its rail moved only through
the pump, the divider and the load. The model bench timed only the start-up
from power-up, where the clamp holds an empty rail and changes nothing.

Fix. The model bench sweeps the rail across the clamp at each corner, and
the model empties its rail through that current table while en or rst_n is
low or lost is high, exactly segment by segment, and steps the rail every
10 ns while the clamp acts, so that it moves with the clock stopped too. The
same bench run at tt then gave a restart of 5.456 us, the model's own
start-up time, 3.85 % from the transistors', with the rail at 0 V when en
rose; the model's start-up from power-up was unchanged.

In the CI run of commit 93777cb (bash .ci/run on a clean clone, 2026-12-26)
the row model_restart read 3.851, 3.843 and 2.997 % at tt, ss_cold and
ff_hot, and model_startup was as before.
