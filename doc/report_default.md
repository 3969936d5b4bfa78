# Predicted access time of study default

Made by `oblate-wafer predict default --plan checkerboard --figure-set 48` on 2026-12-20: plan checkerboard, corner tt, seed 7275, merged slice of port 1 at the middle point of the shipped read arc's index. Every figure below comes from that run.

## Predicted mean read arc

Wafer 1, read arc in ns (clk1 falling to dout1 rising), one digit a die from the least (0) to the greatest (9):

```
        1 1 1 2 3 4 5
      1 1 1 1 2 3 4 5 9
    1 1 1 1 1 2 3 4 5 8 9
  1 1 1 1 1 1 2 3 4 5 8 9 9
  1 1 1 1 1 1 2 2 3 5 8 9 9
  1 1 1 1 1 1 2 3 3 4 8 9 9
  1 1 1 1 0 1 1 2 2 4 6 9 9
  1 1 1 0 1 1 1 2 2 3 5 9 9
  1 1 0 0 0 1 1 1 2 3 4 9 9
  1 1 0 0 0 0 1 1 2 2 4 6 9
    0 0 0 0 0 0 1 1 2 3 5
      0 0 0 0 0 1 1 2 3
        0 0 0 0 0 1 1
0 = 2.0018, 9 = 3.1983, steps of 0.12
```

The fastest die is wafer1/die05_01 (2.0018 ns, bitline side) and the slowest is wafer1/die13_10 (3.1983 ns, sense side). 145 dies were predicted and 0 refused.

## Unseen dies

Each unseen die's direct run is a noise-free slice deck at its planted shifts. The bound is 5% or 2 ps of the direct read arc, whichever is larger.

| die | predicted shifts | planted shifts | direct read (ns) | predicted read (ns) | error | of bound | reset error | current error |
|---|---|---|---|---|---|---|---|---|
| wafer1/die01_04 | -1.93 nm, -9.5 mV, +3.3 mV | -2.30 nm, -7.4 mV, -0.2 mV | 2.1250 | 2.1762 | +2.41% | 0.482 | +0.05% | +0.13% |
| wafer1/die01_06 | -0.90 nm, -3.9 mV, +2.3 mV | -0.48 nm, -8.1 mV, +4.9 mV | 2.2540 | 2.2101 | -1.95% | 0.389 | -0.26% | -0.36% |
| wafer1/die01_08 | +0.80 nm, +4.9 mV, -4.5 mV | +1.31 nm, +5.1 mV, -1.9 mV | 2.2624 | 2.2284 | -1.50% | 0.300 | -2.10% | +0.19% |
| wafer1/die01_10 | +3.15 nm, +16.9 mV, -17.3 mV | +2.83 nm, +13.7 mV, -18.1 mV | 2.2028 | 2.2329 | +1.36% | 0.273 | +1.38% | -0.49% |
| wafer1/die02_03 | -2.21 nm, -11.1 mV, -6.2 mV | -2.51 nm, -11.4 mV, -8.7 mV | 2.0661 | 2.1035 | +1.81% | 0.361 | +0.44% | -0.13% |
| wafer1/die02_05 | -1.71 nm, -8.2 mV, -2.4 mV | -2.03 nm, -7.9 mV, -8.6 mV | 2.0835 | 2.1460 | +3.00% | 0.600 | +1.09% | -0.08% |
| wafer1/die02_07 | -0.55 nm, -2.1 mV, -4.4 mV | -0.57 nm, -0.9 mV, -3.0 mV | 2.1727 | 2.1761 | +0.15% | 0.031 | -1.30% | +0.14% |
| wafer1/die02_09 | +1.27 nm, +7.2 mV, -12.4 mV | +1.06 nm, +9.2 mV, -13.3 mV | 2.1632 | 2.1924 | +1.35% | 0.270 | -0.88% | +0.18% |
| wafer1/die02_11 | +3.74 nm, +19.7 mV, -26.2 mV | +3.52 nm, +17.1 mV, -26.4 mV | 2.1764 | 2.1975 | +0.97% | 0.194 | +0.68% | -0.38% |
| wafer1/die03_02 | -1.94 nm, -9.9 mV, -17.3 mV | -1.94 nm, -8.5 mV, -18.4 mV | 2.0315 | 2.0482 | +0.82% | 0.164 | -0.82% | +0.17% |
| wafer1/die03_04 | -1.98 nm, -9.7 mV, -8.7 mV | -2.07 nm, -10.0 mV, -10.4 mV | 2.0735 | 2.0959 | +1.08% | 0.216 | -0.06% | -0.06% |
| wafer1/die03_06 | -1.36 nm, -6.3 mV, -6.0 mV | -1.20 nm, -7.2 mV, -8.8 mV | 2.1187 | 2.1351 | +0.77% | 0.154 | +0.02% | -0.05% |
| wafer1/die03_08 | -0.08 nm, +0.2 mV, -9.2 mV | +0.40 nm, -0.2 mV, -9.1 mV | 2.1751 | 2.1623 | -0.59% | 0.118 | -1.25% | +0.11% |
| wafer1/die03_10 | +1.86 nm, +10.0 mV, -18.2 mV | +2.21 nm, +9.2 mV, -23.8 mV | 2.1469 | 2.1769 | +1.40% | 0.279 | +0.29% | +0.01% |
| wafer1/die03_12 | +4.46 nm, +23.0 mV, -33.2 mV | +4.41 nm, +21.0 mV, -35.8 mV | 2.1540 | 2.1820 | +1.30% | 0.260 | +0.70% | -0.26% |
| wafer1/die04_01 | -1.13 nm, -5.9 mV, -30.2 mV | -0.84 nm, -6.5 mV, -27.1 mV | 2.0254 | 2.0087 | -0.83% | 0.165 | -1.37% | +0.03% |
| wafer1/die04_03 | -1.71 nm, -8.5 mV, -16.8 mV | -2.19 nm, -6.0 mV, -10.4 mV | 2.0646 | 2.0588 | -0.28% | 0.056 | -1.89% | +0.13% |
| wafer1/die04_05 | -1.63 nm, -7.8 mV, -9.3 mV | -1.85 nm, -7.6 mV, -5.0 mV | 2.1141 | 2.1049 | -0.43% | 0.087 | -1.17% | -0.05% |
| wafer1/die04_07 | -0.88 nm, -3.9 mV, -7.7 mV | -0.90 nm, -0.0 mV, -3.8 mV | 2.1514 | 2.1419 | -0.44% | 0.088 | -2.72% | +0.46% |
| wafer1/die04_09 | +0.52 nm, +3.2 mV, -12.0 mV | +0.56 nm, +5.1 mV, -10.5 mV | 2.1647 | 2.1667 | +0.09% | 0.019 | -1.76% | +0.25% |
| wafer1/die04_11 | +2.58 nm, +13.5 mV, -22.1 mV | +2.00 nm, +14.5 mV, -21.9 mV | 2.1454 | 2.1794 | +1.58% | 0.317 | -0.26% | -0.06% |
| wafer1/die04_13 | +5.29 nm, +26.9 mV, -38.2 mV | +5.17 nm, +27.1 mV, -41.3 mV | 2.1508 | 2.1836 | +1.53% | 0.305 | +0.04% | -0.02% |
| wafer1/die05_02 | -0.90 nm, -4.5 mV, -26.6 mV | -0.42 nm, -6.8 mV, -28.9 mV | 2.0319 | 2.0340 | +0.10% | 0.021 | -0.16% | -0.12% |
| wafer1/die05_04 | -1.35 nm, -6.5 mV, -14.3 mV | -1.33 nm, -9.0 mV, -10.8 mV | 2.1022 | 2.0850 | -0.82% | 0.163 | -0.53% | -0.28% |
| wafer1/die05_06 | -1.15 nm, -5.3 mV, -7.9 mV | -1.45 nm, -4.4 mV, -9.4 mV | 2.1001 | 2.1308 | +1.46% | 0.293 | -0.16% | +0.01% |
| wafer1/die05_08 | -0.29 nm, -0.9 mV, -7.4 mV | +0.37 nm, -3.0 mV, -8.2 mV | 2.1860 | 2.1664 | -0.90% | 0.180 | -0.74% | -0.04% |
| wafer1/die05_10 | +1.23 nm, +6.7 mV, -12.8 mV | +1.39 nm, +8.0 mV, -6.3 mV | 2.2260 | 2.1889 | -1.67% | 0.333 | -2.85% | +0.21% |
| wafer1/die05_12 | +3.42 nm, +17.4 mV, -24.1 mV | +2.91 nm, +17.5 mV, -18.0 mV | 2.2027 | 2.1991 | -0.17% | 0.033 | -1.36% | -0.16% |
| wafer1/die06_01 | +0.45 nm, +2.3 mV, -38.0 mV | +1.33 nm, +2.9 mV, -34.4 mV | 2.0614 | 2.0213 | -1.94% | 0.389 | -2.92% | +0.35% |
| wafer1/die06_03 | -0.54 nm, -2.4 mV, -20.9 mV | -0.61 nm, -3.1 mV, -22.8 mV | 2.0559 | 2.0753 | +0.94% | 0.189 | -0.06% | -0.10% |
| wafer1/die06_05 | -0.88 nm, -3.9 mV, -9.8 mV | -0.37 nm, -6.8 mV, -8.4 mV | 2.1577 | 2.1290 | -1.33% | 0.266 | -0.75% | -0.17% |
| wafer1/die06_07 | -0.55 nm, -2.2 mV, -4.5 mV | -0.50 nm, -3.6 mV, -4.2 mV | 2.1739 | 2.1757 | +0.08% | 0.016 | -0.28% | -0.15% |
| wafer1/die06_09 | +0.43 nm, +2.6 mV, -5.1 mV | +0.56 nm, +5.3 mV, +0.0 mV | 2.2369 | 2.2101 | -1.20% | 0.240 | -2.90% | +0.35% |
| wafer1/die06_11 | +2.08 nm, +10.7 mV, -11.6 mV | +2.50 nm, +11.9 mV, -12.5 mV | 2.2286 | 2.2300 | +0.06% | 0.013 | -1.59% | +0.29% |
| wafer1/die06_13 | +4.38 nm, +22.0 mV, -24.0 mV | +4.60 nm, +23.2 mV, -21.9 mV | 2.2448 | 2.2366 | -0.36% | 0.073 | -2.01% | +0.22% |
| wafer1/die07_02 | +0.81 nm, +4.5 mV, -29.3 mV | +1.19 nm, +5.3 mV, -28.3 mV | 2.0862 | 2.0759 | -0.49% | 0.098 | -1.91% | +0.23% |
| wafer1/die07_04 | -0.06 nm, +0.2 mV, -13.4 mV | -0.32 nm, -2.6 mV, -10.4 mV | 2.1385 | 2.1364 | -0.10% | 0.020 | +0.02% | -0.42% |
| wafer1/die07_06 | -0.27 nm, -0.8 mV, -3.3 mV | +0.15 nm, -1.7 mV, -0.2 mV | 2.2309 | 2.1946 | -1.63% | 0.325 | -1.60% | +0.03% |
| wafer1/die07_08 | +0.17 nm, +1.4 mV, +0.9 mV | +0.54 nm, +0.8 mV, -2.9 mV | 2.2247 | 2.2433 | +0.84% | 0.167 | -0.01% | +0.05% |
| wafer1/die07_10 | +1.28 nm, +6.8 mV, -0.9 mV | +1.32 nm, +7.3 mV, +3.7 mV | 2.3029 | 2.2769 | -1.13% | 0.226 | -1.90% | +0.08% |
| wafer1/die07_12 | +3.04 nm, +15.3 mV, -8.5 mV | +3.53 nm, +16.9 mV, -6.8 mV | 2.3135 | 2.2932 | -0.88% | 0.176 | -2.38% | +0.35% |
| wafer1/die08_01 | +2.71 nm, +14.1 mV, -39.4 mV | +2.40 nm, +15.2 mV, -36.1 mV | 2.0845 | 2.0874 | +0.13% | 0.027 | -1.60% | +0.04% |
| wafer1/die08_03 | +1.30 nm, +7.2 mV, -18.7 mV | +1.61 nm, +9.6 mV, -14.4 mV | 2.1786 | 2.1533 | -1.16% | 0.232 | -3.04% | +0.40% |
| wafer1/die08_05 | +0.54 nm, +3.4 mV, -3.8 mV | +1.06 nm, +1.9 mV, +2.8 mV | 2.2955 | 2.2234 | -3.14% | 0.628 | -2.39% | -0.01% |
| wafer1/die08_07 | +0.45 nm, +2.9 mV, +5.1 mV | +0.66 nm, -0.4 mV, +1.3 mV | 2.2664 | 2.2888 | +0.99% | 0.198 | +1.41% | -0.33% |
| wafer1/die08_09 | +1.02 nm, +5.6 mV, +8.2 mV | +0.82 nm, +3.8 mV, +7.0 mV | 2.3123 | 2.3409 | +1.24% | 0.248 | +0.97% | -0.27% |
| wafer1/die08_11 | +2.25 nm, +11.4 mV, +5.3 mV | +2.13 nm, +10.8 mV, +2.7 mV | 2.3310 | 2.3734 | +1.82% | 0.364 | +0.90% | -0.12% |
| wafer1/die08_13 | +4.13 nm, +20.5 mV, -3.4 mV | +4.01 nm, +21.0 mV, +2.3 mV | 2.4139 | 2.3843 | -1.23% | 0.245 | -1.81% | +0.01% |
| wafer1/die09_02 | +3.19 nm, +16.9 mV, -25.7 mV | +3.37 nm, +17.8 mV, -25.3 mV | 2.1766 | 2.1803 | +0.17% | 0.034 | -1.52% | +0.17% |
| wafer1/die09_04 | +1.90 nm, +10.4 mV, -6.0 mV | +1.96 nm, +10.4 mV, -7.9 mV | 2.2383 | 2.2626 | +1.09% | 0.217 | -0.15% | +0.01% |
| wafer1/die09_06 | +1.27 nm, +7.2 mV, +7.7 mV | +1.37 nm, +8.3 mV, +8.7 mV | 2.3473 | 2.3475 | +0.01% | 0.002 | -1.21% | +0.16% |
| wafer1/die09_08 | +1.30 nm, +7.2 mV, +15.5 mV | +1.33 nm, +7.2 mV, +17.4 mV | 2.4350 | 2.4240 | -0.45% | 0.090 | -0.73% | +0.01% |
| wafer1/die09_10 | +1.99 nm, +10.3 mV, +17.5 mV | +1.82 nm, +11.8 mV, +18.7 mV | 2.4652 | 2.4813 | +0.65% | 0.131 | -0.61% | +0.11% |
| wafer1/die09_12 | +3.34 nm, +16.7 mV, +13.5 mV | +3.35 nm, +21.9 mV, +12.1 mV | 2.4659 | 2.5118 | +1.86% | 0.372 | -1.92% | +0.65% |
| wafer1/die10_01 | +5.63 nm, +29.3 mV, -34.4 mV | +5.62 nm, +29.6 mV, -33.4 mV | 2.2116 | 2.2183 | +0.30% | 0.060 | -1.00% | +0.03% |
| wafer1/die10_03 | +3.80 nm, +20.2 mV, -10.0 mV | +3.95 nm, +18.5 mV, -9.3 mV | 2.3124 | 2.3127 | +0.01% | 0.003 | -0.10% | -0.16% |
| wafer1/die10_05 | +2.63 nm, +14.2 mV, +8.6 mV | +2.55 nm, +13.0 mV, +4.4 mV | 2.3645 | 2.4203 | +2.36% | 0.472 | +1.71% | -0.18% |
| wafer1/die10_07 | +2.13 nm, +11.5 mV, +21.2 mV | +2.44 nm, +11.9 mV, +20.0 mV | 2.5295 | 2.5289 | -0.03% | 0.005 | -0.36% | +0.15% |
| wafer1/die10_09 | +2.28 nm, +12.0 mV, +27.9 mV | +2.21 nm, +10.8 mV, +27.0 mV | 2.6078 | 2.6235 | +0.60% | 0.120 | +1.22% | -0.17% |
| wafer1/die10_11 | +3.09 nm, +15.6 mV, +28.7 mV | +3.41 nm, +17.1 mV, +26.5 mV | 2.6833 | 2.6890 | +0.21% | 0.042 | -0.44% | +0.28% |
| wafer1/die10_13 | +4.56 nm, +22.5 mV, +23.7 mV | +4.86 nm, +23.6 mV, +21.0 mV | 2.6997 | 2.7152 | +0.58% | 0.115 | -0.12% | +0.23% |
| wafer1/die11_02 | +6.24 nm, +32.7 mV, -15.6 mV | +6.20 nm, +31.7 mV, -18.1 mV | 2.3381 | 2.3746 | +1.56% | 0.313 | +1.00% | -0.13% |
| wafer1/die11_04 | +4.53 nm, +24.1 mV, +7.7 mV | +4.27 nm, +22.9 mV, +7.4 mV | 2.4762 | 2.5087 | +1.31% | 0.262 | +1.17% | -0.22% |
| wafer1/die11_06 | +3.49 nm, +18.6 mV, +25.1 mV | +3.75 nm, +20.4 mV, +26.5 mV | 2.6962 | 2.6595 | -1.36% | 0.273 | -1.69% | +0.30% |
| wafer1/die11_08 | +3.10 nm, +16.4 mV, +36.6 mV | +3.44 nm, +18.0 mV, +34.5 mV | 3.0365 | 3.0315 | -0.16% | 0.033 | -0.48% | +0.31% |
| wafer1/die11_10 | +3.37 nm, +17.4 mV, +42.2 mV | +3.13 nm, +18.5 mV, +39.5 mV | 3.0439 | 3.0525 | +0.28% | 0.056 | +1.40% | +0.06% |
| wafer1/die11_12 | +4.31 nm, +21.5 mV, +42.0 mV | +4.34 nm, +21.2 mV, +38.1 mV | 3.0789 | 3.0823 | +0.11% | 0.022 | +1.96% | -0.03% |
| wafer1/die12_03 | +6.98 nm, +36.7 mV, +5.2 mV | +7.22 nm, +36.6 mV, +3.4 mV | 2.5909 | 2.6141 | +0.89% | 0.179 | +0.32% | +0.07% |
| wafer1/die12_05 | +5.39 nm, +28.5 mV, +27.4 mV | +5.15 nm, +25.6 mV, +25.0 mV | 2.8015 | 3.0897 | +10.29% | 2.057 | +3.28% | -0.44% |
| wafer1/die12_07 | +4.47 nm, +23.6 mV, +43.7 mV | +4.76 nm, +23.2 mV, +38.8 mV | 3.0963 | 3.0948 | -0.05% | 0.010 | +1.83% | +0.05% |
| wafer1/die12_09 | +4.20 nm, +21.8 mV, +54.1 mV | +4.14 nm, +20.6 mV, +54.5 mV | 3.1147 | 3.1090 | -0.18% | 0.037 | +1.32% | -0.18% |
| wafer1/die12_11 | +4.60 nm, +23.3 mV, +58.5 mV | +5.59 nm, +23.4 mV, +59.0 mV | 3.1618 | 3.1320 | -0.94% | 0.188 | -2.29% | +0.34% |
| wafer1/die13_04 | +7.84 nm, +41.2 mV, +27.9 mV | +8.23 nm, +42.4 mV, +26.9 mV | 3.1890 | 3.1785 | -0.33% | 0.066 | -0.87% | +0.28% |
| wafer1/die13_06 | +6.37 nm, +33.5 mV, +49.0 mV | +6.88 nm, +32.4 mV, +45.7 mV | 3.1816 | 3.1754 | -0.19% | 0.039 | +1.08% | +0.03% |
| wafer1/die13_08 | +5.57 nm, +29.1 mV, +64.2 mV | +6.09 nm, +28.5 mV, +62.8 mV | 3.1939 | 3.1822 | -0.37% | 0.074 | -0.10% | +0.10% |
| wafer1/die13_10 | +5.43 nm, +27.9 mV, +73.4 mV | +5.64 nm, +26.3 mV, +73.4 mV | 3.2023 | 3.1983 | -0.12% | 0.025 | +0.67% | -0.12% |

Error of the predicted read arc over 76 unseen dies, one bin a percent:

```
  -4.0% to   -3.0%    1  #
  -3.0% to   -2.0%    0  
  -2.0% to   -1.0%   11  ###########
  -1.0% to   +0.0%   22  ######################
  +0.0% to   +1.0%   23  #######################
  +1.0% to   +2.0%   15  ###############
  +2.0% to   +3.0%    3  ###
  +3.0% to   +4.0%    0  
  +4.0% to   +5.0%    0  
  +5.0% to   +6.0%    0  
  +6.0% to   +7.0%    0  
  +7.0% to   +8.0%    0  
  +8.0% to   +9.0%    0  
  +9.0% to  +10.0%    0  
 +10.0% to  +11.0%    1  #
```

The worst unseen die is wafer1/die12_05, 2.057 of its bound.

## Slice surface

25 grid decks and 12 decks either side of the boundary, 22 on the bitline side and 15 on the sense-enable side. Each check deck sits at a die's predicted shifts, off the grid's levels; its piece is the surface's and its regime the deck's own. The check's limit is 1%.

| die | shifts | piece | regime | read | sense enable | reset | read current |
|---|---|---|---|---|---|---|---|
| wafer1/die05_01 | -0.39 nm, -1.5 mV, -36.5 mV | bitline | bitline | +0.368% | -0.038% | -0.724% | -0.001% |
| wafer1/die13_10 | +5.43 nm, +27.9 mV, +73.4 mV | sense | sense | -0.086% | +0.006% | +0.356% | -0.001% |
| wafer1/die05_12 | +3.42 nm, +17.4 mV, -24.1 mV | bitline | bitline | +0.597% | +0.027% | -0.732% | -0.001% |
| wafer1/die12_09 | +4.20 nm, +21.8 mV, +54.1 mV | sense | sense | -0.276% | -0.056% | +0.649% | -0.001% |
| wafer1/die10_11 | +3.09 nm, +15.6 mV, +28.7 mV | bitline | bitline | -0.305% | -0.002% | +0.239% | -0.001% |

The boundary's last brackets are 0.0625 wide in the first axis's coordinate, which runs from -1 to 1 across the frame. 2 dies lie within half that width of it, so their piece is not settled and their predicted read arc can miss by the jump between the pieces: wafer1/die11_07, wafer1/die12_05.

## Sigma of the access time

Each slice device draws its own threshold offset through its gate source, with the kit's A_VT of its flavour at its geometry times the extracted (or planted) A_VT over the kit's own of nfet_01v8 or pfet_01v8. 25 devices draw none, because the kit's card of their flavour carries no threshold mismatch at their geometry. Every sigma is given with its 90% sampling interval.

| die | side | samples | read arc sigma | relative | reset arc sigma | read current sigma | mean shift of the read arc |
|---|---|---|---|---|---|---|---|
| wafer1/die05_01 | bitline | 12 | 98.286 ps (73.490 to 152.406) | 0.0485 | 46.236 ps (34.571 to 71.695) | 2.217 uA (1.658 to 3.438) | +1.543% |
| wafer1/die13_10 | sense | 12 | 27.362 ps (20.459 to 42.428) | 0.0085 | 242.720 ps (181.486 to 376.371) | 2.179 uA (1.629 to 3.379) | +0.003% |

Sigma proof at the slowest predicted die, wafer1/die13_10: 12 direct decks at its planted shifts with the planted A_VT give 27.236 ps (20.365 to 42.233), and the predicted side 27.362 ps (20.459 to 42.428), a ratio of 1.0046 against the bound of 0.75 to 1.25. Both sides draw the same normals, which cancels the sampling error of the ratio, so the ratio tests the extraction of the die's shifts and of A_VT. Each side's own sigma still carries its sampling interval.

Read current's sigma at wafer1/die13_10 from the read cell's operating points (each device moved 5 mV either way, root sum of squares of sensitivity times sigma): 2.1303 uA, against 2.1793 uA over the samples.

Gate-source draws read back from each sample deck, root mean square in each device's own sigma:

| die | nfet_01v8 | pfet_01v8 | special_nfet_01v8 | special_nfet_latch | special_pfet_latch |
|---|---|---|---|---|---|
| wafer1/die05_01 | 0.927 (288) | 1.006 (288) | 1.016 (288) | 1.022 (288) | 1.055 (144) |
| wafer1/die13_10 | 0.927 (288) | 1.006 (288) | 1.016 (288) | 1.022 (288) | 1.055 (144) |
| wafer1/die13_10 (direct) | 0.927 (288) | 1.006 (288) | 1.016 (288) | 1.022 (288) | 1.055 (144) |

Wafer 1, sigma of the read arc in ps. This map is a model: each die takes the relative sigma of the view die on its side of the boundary (the nearer one where both lie on one side) times its own predicted mean, scaled by its A_VT over the samples'. Every die takes the plan's extracted A_VT.

```
        7 7 7 8 8 9 9
      7 7 7 7 8 8 9 9 0
    7 7 7 7 7 8 8 8 9 0 0
  7 7 7 7 7 7 7 8 8 9 0 0 0
  7 7 7 7 7 7 7 8 8 9 0 0 0
  7 7 7 7 7 7 7 8 8 9 0 0 0
  7 7 7 7 7 7 7 7 8 9 9 0 0
  7 7 7 7 7 7 7 8 8 8 9 0 0
  7 7 7 7 7 7 7 7 8 8 9 0 0
  7 7 7 7 7 7 7 7 7 8 8 9 0
    7 7 6 6 7 7 7 7 8 8 9
      6 6 6 6 7 7 7 7 8
        6 6 6 6 7 7 7
0 = 25.935, 9 = 134.06, steps of 10.8
```

Independent draws, 48 samples a side (the direct side from sample 1000), beside the reference's roughly 12% error in predicting a standard deviation, which is not a pass mark:

| die | predicted sigma | direct sigma | error |
|---|---|---|---|
| wafer1/die05_01 | 72.370 ps (62.017 to 87.342) | 64.370 ps (55.162 to 77.687) | +12.4% |
| wafer1/die03_11 | 95.572 ps (81.901 to 115.345) | 84.061 ps (72.036 to 101.452) | +13.7% |
| wafer1/die09_06 | 175.946 ps (150.776 to 212.346) | 133.201 ps (114.146 to 160.758) | +32.1% |
| wafer1/die13_10 | 26.364 ps (22.593 to 31.818) | 81.187 ps (69.573 to 97.983) | -67.5% |

The map's sigma of wafer1/die03_11 is 106.883 ps against 95.572 ps over its own samples (+11.8%).
