import sys

CODES = 64
EDGE_LOW_KHZ = 173.8
EDGE_HIGH_KHZ = 384.2
PERIOD_NS = 20e3
EDGE_KHZ = 250.0


def main():
    lines = [
        "# stand-in until the transistor sweep: the tt trim curve of README.md taken as linear in code, "
        f"{EDGE_LOW_KHZ} kHz at code 0 to {EDGE_HIGH_KHZ} kHz at code 63, "
        f"and the period {PERIOD_NS / 1e3:g} us at {EDGE_KHZ:g} kHz scaled as 1 / edge",
        "# code period_ns",
    ]
    for code in range(CODES):
        edge = EDGE_LOW_KHZ + (EDGE_HIGH_KHZ - EDGE_LOW_KHZ) * code / (CODES - 1)
        lines.append(f"{code} {PERIOD_NS * EDGE_KHZ / edge:.3f}")
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
