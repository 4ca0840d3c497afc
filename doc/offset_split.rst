Offset split
============

Made by ``make offset-split``, which runs ``signoff sim design/design.toml offset_split --corner tt
--schematic`` and weights the change of the output for a 1 mV threshold shift of each MOS with that
device's threshold mismatch in the kit's continuous models. Figures are the input-referred sigma of
each group in mV and its share of the variance. Resistor mismatch is not included.

=============================  =========  ===========
devices                        sigma, mV  share, %
=============================  =========  ===========
input pair                         1.153         29.1
first-stage loads                  1.332         38.9
stage-2 copies (MN)                0.626          8.6
regulated cascodes                 0.000          0.0
class-AB sinks and diodes          0.712         11.1
half copies and CM sources         0.749         12.3
all other MOS                      0.047          0.0
total                              2.137        100.0
=============================  =========  ===========

Largest single devices:

- xinput.xminl1: 0.942 mV
- xinput.xminl2: 0.942 mV
- xinput.xminp: 0.816 mV
- xinput.xminm: 0.816 mV
- xinput.xmnp: 0.443 mV
- xinput.xmnn: 0.443 mV
- xinput.xmcmp: 0.426 mV
- xinput.xmcmn: 0.426 mV
