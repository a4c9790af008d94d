"""Figure size and saving shared by the datasheet's plots."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# about 600 by 400 pixels
SIZE = (6.4, 4.3)
DPI = 94
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=SIZE, **options)


def dress(axis, xlabel=None, ylabel=None, legend=None, ylim=None, title=None):
    """Labels, limits, legend and grid of one axis; None leaves a part out."""
    if xlabel:
        axis.set_xlabel(xlabel)
    if ylabel:
        axis.set_ylabel(ylabel)
    if ylim:
        axis.set_ylim(*ylim)
    if legend:
        axis.legend(fontsize=7, loc=legend)
    if title:
        axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3, which="both")


def save(figure, target, name, title=None):
    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"{name}: wrote {target}")
