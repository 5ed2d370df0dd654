"""Saving the datasheet's curves."""

import matplotlib

matplotlib.use("Agg")


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out)
    print(f"{name}: wrote {out}")
