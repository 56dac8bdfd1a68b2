# ------------------------------------------------------------------------------------------------
# plot_function.py: function bench plot at typical
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from spicelib import RawRead

RAW = Path("build/signoff/trobi.sim.function/spec/function/tt/tran.raw")
OUTPUTS = ["snk1", "snk2", "snk3", "snk4", "src1", "src2"]


def main(out="build/function_tt.png"):
    if not RAW.is_file():
        sys.exit(f"plot_function: {RAW} is missing; run `signoff sim signoff/trobi.toml function --corner tt` first")
    raw = RawRead(str(RAW), dialect="ngspice")
    t = raw.get_trace("time").get_wave() * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    for name in OUTPUTS:
        top.plot(t, raw.get_trace(f"i(vm_{name})").get_wave() * 1e6, label=name.upper(), lw=1)
    top.set_ylabel("output (uA)")
    top.set_ylim(-1, 20)
    top.legend(ncol=6, fontsize=7, loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(t, raw.get_trace("v(vddi)").get_wave(), label="VDD", lw=1)
    bottom.plot(t, raw.get_trace("v(bgood)").get_wave(), label="BGOOD", lw=1)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us): power-up at 0.1 us, PD high 6.2 to 12.2 us, release")
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(alpha=0.3)
    fig.suptitle("Trobi, function bench, tt (1.8 V, 27 C), core, start-up and bank extracted", fontsize=9)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
