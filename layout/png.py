# GDS to PNG snapshot
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import snapshot

# 900 px on the longer side unless -rd size=N
snapshot(gds, png, int(globals().get("size", 900)))
