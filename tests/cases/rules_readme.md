# lna_core

## 3 Results

| rule | measured | figure | limit |
|---|---|---|---|
| M4.e | a table of another section, which the check leaves alone | 9.99 um | at least 0.24 um |

## 4 Layout

The rule script printed the figures below on the core.

| rule | measured | figure | limit |
|---|---|---|---|
| LU.b | farthest N+ point from a substrate tie | 2.79 um | at most 20 um |
| M1.e | space beside Metal1 wider than 0.3 um over 1 um | 0.36 um | at least 0.22 um |
| M1.f | space beside Metal1 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M2.e | space beside Metal2 wider than 0.39 um over 1 um | 0.29 um | at least 0.24 um |
| M2.f | space beside Metal2 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M3.e | space beside Metal3 wider than 0.39 um over 1 um | 0.30 um | at least 0.24 um |
| M3.f | space beside Metal3 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M4.e | space beside Metal4 wider than 0.39 um over 1 um | 0.41 um | at least 0.24 um |
| M4.f | space beside Metal4 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M5.e | space beside Metal5 wider than 0.39 um over 1 um | 1.40 um | at least 0.24 um |
| M5.f | space beside Metal5 wider than 10 um over 10 um | nothing within 2 um | at least 0.6 um |
| TM2.bR | space beside TopMetal2 wider than 5 um over 50 um | no shapes on the layer | at least 5 um |

## 5 Interstage inductor

| rule | measured | figure | limit |
|---|---|---|---|
| M5.e | a table after the section | 0.80 um | at least 0.24 um |
