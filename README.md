# Fimra

Fimra models the capacitance and resistance of IHP SG13G2 wires from its own ngspice runs, so that a shuttle team can predict ring-oscillator frequency against wire length before silicon. Structures are drawn with KLayout, extracted with Magic, and measured by a charge-based capacitance measurement (CBCM) bench against charge integration of the same netlist.

## Commands

Set up and run the main job (`fimra run` at the typical corner on the default structure list, writing build/report/RUN/):

    python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/fimra run

Set up and run the tests:

    python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/python -m pytest -q

## Tools

| Tool | Use |
| --- | --- |
| Python 3.11 | the package and its tests |
| KLayout 0.30 (Python module `klayout`) | drawing the structures |
| Magic 8.3 | extraction with the kit's magicrc |
| ngspice 45 and libngspice | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models and extraction rules |
| `signoff` | the project's sign-off |

`signoff run signoff/fimra.toml` judges the benches against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are not met yet stand in signoff/pending with their reasons. `.ci/run` runs the tests and the whole sign-off and prints that list.

The method and its figures are described in docs/.
