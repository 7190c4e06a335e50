"""Entry point shared by the post scripts: figures from the run folder, printed as name = number."""

import os
import sys


def run(label, figures_of_folder):
    try:
        if sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}")
        figures = figures_of_folder(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
