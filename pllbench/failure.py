import os
import sys


def fail(message):
    # named after the script that runs, so that every bench sharing these steps says which one stopped
    sys.exit(f"{os.path.splitext(os.path.basename(sys.argv[0]))[0]}: {message}")
