Design failures
===============

Each failure met while building laclna, with its cause and its fix. Figures are
from schematic simulation unless a note says otherwise.

