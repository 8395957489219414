# ==============================================================================
# amp_offset.py: post script of the drawn amplifier's offset bench
# ==============================================================================

import measure
import offset


def main(folder):
    found = offset.intercepts(offset.read(folder))
    for duty, (vos, slope, vd) in found.items():
        tag = "lo" if duty < 0.5 else "hi"
        print(f"vos_duty_{tag}_uv = {vos * 1e6:.3f}")
        print(f"vd_duty_{tag}_uv = {vd * 1e6:.3f}")
        print(f"gain_term_duty_{tag}_uv_per_v = {slope * 1e6:.3f}")
    worst = max((values[0] for values in found.values()), key=abs)
    print(f"vos_uv = {worst * 1e6:.3f}")


if __name__ == "__main__":
    measure.run_post("amp_offset.py", main)
