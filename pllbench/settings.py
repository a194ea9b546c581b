import math
import os

from .failure import fail


def setting(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"garbled {what}: {text!r}")
    if not math.isfinite(value):
        fail(f"non-finite {what}: {text!r}")
    return value
