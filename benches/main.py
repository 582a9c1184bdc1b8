import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import main_post
from mystank import runs
from mystank.measure import MeasurementError

STRESS = ("pair_n_vgs_v", "pair_n_vgd_v", "pair_p_vsg_v", "switch_a_vgd_v", "switch_b_vgd_v", "varactor_vgw_v",
          "buffer_vgd_v", "buffer_vgs_v", "stress_max_v")
PROBES = "outp outn vdd vsup#branch xvco.src vtune xvco.xbuf.gatep xvco.xcore.xarray.xu0_sa xvco.xcore.xarray.xu0_sb"

# The gates are checked from 3.5 ns on. The last 20 cycles end at 35 ns or later, since the divider
# amplitude, with the buffer's coupling, comes within 1% of its value at 80 ns only at 26 ns at slow
# (every other figure by 20 ns at every corner, doc/design_notes.md). 80 ns bounds the gates' settling.
TIMING = {"first": 3.5e-9, "stop": 80e-9, "step": "2p", "final_cycles": main_post.CYCLES, "min_end": 35e-9}
# A mismatch sample is judged on core_amp_v alone, which is within 0.01% of its value at 60 ns in the
# 20 cycles right after the gates settle, so the sample ends 21.5 cycles after they do.
SAMPLE_TIMING = {**TIMING, "min_end": 0}


def main():
    started = time.monotonic()
    folder, header, netlist = runs.corner_files()
    runs.write_spiceinit(folder, header)
    # signoff gives a mismatch sample its seed, and the nominal run none
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    settle = runs.settle_tokens(netlist, "xvco.xvar", "xvco.tankp", "xvco.tankn", save=PROBES,
                                **(SAMPLE_TIMING if sample else TIMING))
    deck = runs.write_deck(folder, runs.BENCHES / "main.sp", "main.sp", {
        **runs.deck_files(header, netlist), **settle})
    log = runs.run_deck(folder, deck)

    feed = runs.printed(log, "settle_feed_ohm", deck)
    # a sample's other figures have not reached their settled values, so it prints none of them
    main_post.main(feed, main_post.SAMPLE_FIGURES if sample else None)
    if not sample:
        for name in STRESS:
            print(f"{name} = {runs.printed(log, name, deck):.6g}")
    print(f"settle_pulses = {runs.printed(log, 'settle_pulses', deck):.0f}")
    wall, cpu = runs.elapsed(started)
    print(f"main_wall_s = {wall:.4g}")
    print(f"main_cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.SimulationError, MeasurementError) as error:
        print(f"main: {error}", file=sys.stderr)
        sys.exit(1)
