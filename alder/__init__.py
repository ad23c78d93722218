"""alder-flops: SKY130 standard-cell labs (layout, sign-off, views, grading)."""
import os
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class AlderError(Exception):
    """A clear, user-facing error (bad input, missing kit, failed step)."""
