# Figures not yet met

The one list of targets the library does not meet yet. CI prints it on
every run; no release is cut while it holds a row.

| figure | target | measured | where |
| --- | --- | --- | --- |
