"""python3 -m model.plot_noise JITTER_JSON OUT.png: the model bench's phase noise by source, redrawn."""

import json
import sys

from . import noise

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        results = json.loads(open(sys.argv[1]).read())
        noise.plot(results[0], sys.argv[2])
    except (OSError, ValueError, KeyError, IndexError, noise.BadData) as error:
        sys.exit(f"error: {error}")
