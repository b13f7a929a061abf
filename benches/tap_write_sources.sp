* TAP write sources, written by benches/tap_write.py from the RTL's PRBS7; do not edit

* PRBS7 from the all-ones seed, 341 bits of 400 ps from 0 ns, as 0 and 1
vdata dsrc 0 pwl(0.000n 0
+ 2.400n 0 2.480n 1 2.800n 1 2.880n 0 4.800n 0 4.880n 1 5.600n 1 5.680n 0
+ 7.200n 0 7.280n 1 7.600n 1 7.680n 0 8.000n 0 8.080n 1 8.400n 1 8.480n 0
+ 9.600n 0 9.680n 1 11.200n 1 11.280n 0 12.000n 0 12.080n 1 12.400n 1 12.480n 0
+ 13.600n 0 13.680n 1 14.000n 1 14.080n 0 14.400n 0 14.480n 1 15.200n 1 15.280n 0
+ 16.000n 0 16.080n 1 17.200n 1 17.280n 0 17.600n 0 17.680n 1 18.000n 1 18.080n 0
+ 18.400n 0 18.480n 1 18.800n 1 18.880n 0 19.600n 0 19.680n 1 21.600n 1 21.680n 0
+ 22.000n 0 22.080n 1 22.400n 1 22.480n 0 24.000n 0 24.080n 1 25.200n 1 25.280n 0
+ 26.400n 0 26.480n 1 26.800n 1 26.880n 0 27.600n 0 27.680n 1 28.000n 1 28.080n 0
+ 28.800n 0 28.880n 1 29.600n 1 29.680n 0 30.000n 0 30.080n 1 30.800n 1 30.880n 0
+ 31.200n 0 31.280n 1 31.600n 1 31.680n 0 32.000n 0 32.080n 1 32.800n 1 32.880n 0
+ 33.200n 0 33.280n 1 34.800n 1 34.880n 0 35.200n 0 35.280n 1 36.000n 1 36.080n 0
+ 37.200n 0 37.280n 1 38.000n 1 38.080n 0 38.400n 0 38.480n 1 38.800n 1 38.880n 0
+ 39.600n 0 39.680n 1 40.000n 1 40.080n 0 40.400n 0 40.480n 1 41.600n 1 41.680n 0
+ 42.000n 0 42.080n 1 43.200n 1 43.280n 0 44.000n 0 44.080n 1 44.800n 1 44.880n 0
+ 45.600n 0 45.680n 1 46.000n 1 46.080n 0 46.400n 0 46.480n 1 46.800n 1 46.880n 0
+ 47.200n 0 47.280n 1 47.600n 1 47.680n 0 48.000n 0 48.080n 1 50.800n 1 50.880n 0
+ 53.200n 0 53.280n 1 53.600n 1 53.680n 0 55.600n 0 55.680n 1 56.400n 1 56.480n 0
+ 58.000n 0 58.080n 1 58.400n 1 58.480n 0 58.800n 0 58.880n 1 59.200n 1 59.280n 0
+ 60.400n 0 60.480n 1 62.000n 1 62.080n 0 62.800n 0 62.880n 1 63.200n 1 63.280n 0
+ 64.400n 0 64.480n 1 64.800n 1 64.880n 0 65.200n 0 65.280n 1 66.000n 1 66.080n 0
+ 66.800n 0 66.880n 1 68.000n 1 68.080n 0 68.400n 0 68.480n 1 68.800n 1 68.880n 0
+ 69.200n 0 69.280n 1 69.600n 1 69.680n 0 70.400n 0 70.480n 1 72.400n 1 72.480n 0
+ 72.800n 0 72.880n 1 73.200n 1 73.280n 0 74.800n 0 74.880n 1 76.000n 1 76.080n 0
+ 77.200n 0 77.280n 1 77.600n 1 77.680n 0 78.400n 0 78.480n 1 78.800n 1 78.880n 0
+ 79.600n 0 79.680n 1 80.400n 1 80.480n 0 80.800n 0 80.880n 1 81.600n 1 81.680n 0
+ 82.000n 0 82.080n 1 82.400n 1 82.480n 0 82.800n 0 82.880n 1 83.600n 1 83.680n 0
+ 84.000n 0 84.080n 1 85.600n 1 85.680n 0 86.000n 0 86.080n 1 86.800n 1 86.880n 0
+ 88.000n 0 88.080n 1 88.800n 1 88.880n 0 89.200n 0 89.280n 1 89.600n 1 89.680n 0
+ 90.400n 0 90.480n 1 90.800n 1 90.880n 0 91.200n 0 91.280n 1 92.400n 1 92.480n 0
+ 92.800n 0 92.880n 1 94.000n 1 94.080n 0 94.800n 0 94.880n 1 95.600n 1 95.680n 0
+ 96.400n 0 96.480n 1 96.800n 1 96.880n 0 97.200n 0 97.280n 1 97.600n 1 97.680n 0
+ 98.000n 0 98.080n 1 98.400n 1 98.480n 0 98.800n 0 98.880n 1 101.600n 1 101.680n 0
+ 104.000n 0 104.080n 1 104.400n 1 104.480n 0 106.400n 0 106.480n 1 107.200n 1 107.280n 0
+ 108.800n 0 108.880n 1 109.200n 1 109.280n 0 109.600n 0 109.680n 1 110.000n 1 110.080n 0
+ 111.200n 0 111.280n 1 112.800n 1 112.880n 0 113.600n 0 113.680n 1 114.000n 1 114.080n 0
+ 115.200n 0 115.280n 1 115.600n 1 115.680n 0 116.000n 0 116.080n 1 116.800n 1 116.880n 0
+ 117.600n 0 117.680n 1 118.800n 1 118.880n 0 119.200n 0 119.280n 1 119.600n 1 119.680n 0
+ 120.000n 0 120.080n 1 120.400n 1 120.480n 0 121.200n 0 121.280n 1 123.200n 1 123.280n 0
+ 123.600n 0 123.680n 1 124.000n 1 124.080n 0 125.600n 0 125.680n 1 126.800n 1 126.880n 0
+ 128.000n 0 128.080n 1 128.400n 1 128.480n 0 129.200n 0 129.280n 1 129.600n 1 129.680n 0
+ 130.400n 0 130.480n 1 131.200n 1 131.280n 0 131.600n 0 131.680n 1 132.400n 1 132.480n 0
+ 132.800n 0 132.880n 1 133.200n 1 133.280n 0 133.600n 0 133.680n 1 134.400n 1 134.480n 0
+ 134.800n 0 134.880n 1)

* previous bit, the first one held before the start
vprev dprev 0 pwl(0.000n 0
+ 2.800n 0 2.880n 1 3.200n 1 3.280n 0 5.200n 0 5.280n 1 6.000n 1 6.080n 0
+ 7.600n 0 7.680n 1 8.000n 1 8.080n 0 8.400n 0 8.480n 1 8.800n 1 8.880n 0
+ 10.000n 0 10.080n 1 11.600n 1 11.680n 0 12.400n 0 12.480n 1 12.800n 1 12.880n 0
+ 14.000n 0 14.080n 1 14.400n 1 14.480n 0 14.800n 0 14.880n 1 15.600n 1 15.680n 0
+ 16.400n 0 16.480n 1 17.600n 1 17.680n 0 18.000n 0 18.080n 1 18.400n 1 18.480n 0
+ 18.800n 0 18.880n 1 19.200n 1 19.280n 0 20.000n 0 20.080n 1 22.000n 1 22.080n 0
+ 22.400n 0 22.480n 1 22.800n 1 22.880n 0 24.400n 0 24.480n 1 25.600n 1 25.680n 0
+ 26.800n 0 26.880n 1 27.200n 1 27.280n 0 28.000n 0 28.080n 1 28.400n 1 28.480n 0
+ 29.200n 0 29.280n 1 30.000n 1 30.080n 0 30.400n 0 30.480n 1 31.200n 1 31.280n 0
+ 31.600n 0 31.680n 1 32.000n 1 32.080n 0 32.400n 0 32.480n 1 33.200n 1 33.280n 0
+ 33.600n 0 33.680n 1 35.200n 1 35.280n 0 35.600n 0 35.680n 1 36.400n 1 36.480n 0
+ 37.600n 0 37.680n 1 38.400n 1 38.480n 0 38.800n 0 38.880n 1 39.200n 1 39.280n 0
+ 40.000n 0 40.080n 1 40.400n 1 40.480n 0 40.800n 0 40.880n 1 42.000n 1 42.080n 0
+ 42.400n 0 42.480n 1 43.600n 1 43.680n 0 44.400n 0 44.480n 1 45.200n 1 45.280n 0
+ 46.000n 0 46.080n 1 46.400n 1 46.480n 0 46.800n 0 46.880n 1 47.200n 1 47.280n 0
+ 47.600n 0 47.680n 1 48.000n 1 48.080n 0 48.400n 0 48.480n 1 51.200n 1 51.280n 0
+ 53.600n 0 53.680n 1 54.000n 1 54.080n 0 56.000n 0 56.080n 1 56.800n 1 56.880n 0
+ 58.400n 0 58.480n 1 58.800n 1 58.880n 0 59.200n 0 59.280n 1 59.600n 1 59.680n 0
+ 60.800n 0 60.880n 1 62.400n 1 62.480n 0 63.200n 0 63.280n 1 63.600n 1 63.680n 0
+ 64.800n 0 64.880n 1 65.200n 1 65.280n 0 65.600n 0 65.680n 1 66.400n 1 66.480n 0
+ 67.200n 0 67.280n 1 68.400n 1 68.480n 0 68.800n 0 68.880n 1 69.200n 1 69.280n 0
+ 69.600n 0 69.680n 1 70.000n 1 70.080n 0 70.800n 0 70.880n 1 72.800n 1 72.880n 0
+ 73.200n 0 73.280n 1 73.600n 1 73.680n 0 75.200n 0 75.280n 1 76.400n 1 76.480n 0
+ 77.600n 0 77.680n 1 78.000n 1 78.080n 0 78.800n 0 78.880n 1 79.200n 1 79.280n 0
+ 80.000n 0 80.080n 1 80.800n 1 80.880n 0 81.200n 0 81.280n 1 82.000n 1 82.080n 0
+ 82.400n 0 82.480n 1 82.800n 1 82.880n 0 83.200n 0 83.280n 1 84.000n 1 84.080n 0
+ 84.400n 0 84.480n 1 86.000n 1 86.080n 0 86.400n 0 86.480n 1 87.200n 1 87.280n 0
+ 88.400n 0 88.480n 1 89.200n 1 89.280n 0 89.600n 0 89.680n 1 90.000n 1 90.080n 0
+ 90.800n 0 90.880n 1 91.200n 1 91.280n 0 91.600n 0 91.680n 1 92.800n 1 92.880n 0
+ 93.200n 0 93.280n 1 94.400n 1 94.480n 0 95.200n 0 95.280n 1 96.000n 1 96.080n 0
+ 96.800n 0 96.880n 1 97.200n 1 97.280n 0 97.600n 0 97.680n 1 98.000n 1 98.080n 0
+ 98.400n 0 98.480n 1 98.800n 1 98.880n 0 99.200n 0 99.280n 1 102.000n 1 102.080n 0
+ 104.400n 0 104.480n 1 104.800n 1 104.880n 0 106.800n 0 106.880n 1 107.600n 1 107.680n 0
+ 109.200n 0 109.280n 1 109.600n 1 109.680n 0 110.000n 0 110.080n 1 110.400n 1 110.480n 0
+ 111.600n 0 111.680n 1 113.200n 1 113.280n 0 114.000n 0 114.080n 1 114.400n 1 114.480n 0
+ 115.600n 0 115.680n 1 116.000n 1 116.080n 0 116.400n 0 116.480n 1 117.200n 1 117.280n 0
+ 118.000n 0 118.080n 1 119.200n 1 119.280n 0 119.600n 0 119.680n 1 120.000n 1 120.080n 0
+ 120.400n 0 120.480n 1 120.800n 1 120.880n 0 121.600n 0 121.680n 1 123.600n 1 123.680n 0
+ 124.000n 0 124.080n 1 124.400n 1 124.480n 0 126.000n 0 126.080n 1 127.200n 1 127.280n 0
+ 128.400n 0 128.480n 1 128.800n 1 128.880n 0 129.600n 0 129.680n 1 130.000n 1 130.080n 0
+ 130.800n 0 130.880n 1 131.600n 1 131.680n 0 132.000n 0 132.080n 1 132.800n 1 132.880n 0
+ 133.200n 0 133.280n 1 133.600n 1 133.680n 0 134.000n 0 134.080n 1 134.800n 1 134.880n 0
+ 135.200n 0 135.280n 1)

* TAP register outputs, weights 0 1 2 3 0 3 0, tap1 40 ps after tap0
vreg1 reg1 0 pwl(0.000n {0*vdd}
+ 36.040n {0*vdd} 36.070n {1*vdd} 76.040n {1*vdd} 76.070n {0*vdd} 96.040n {0*vdd} 96.070n {1*vdd} 116.040n {1*vdd} 116.070n {0*vdd})
vreg0 reg0 0 pwl(0.000n {0*vdd}
+ 16.000n {0*vdd} 16.030n {1*vdd} 36.000n {1*vdd} 36.030n {0*vdd} 56.000n {0*vdd} 56.030n {1*vdd} 76.000n {1*vdd} 76.030n {0*vdd}
+ 96.000n {0*vdd} 96.030n {1*vdd} 116.000n {1*vdd} 116.030n {0*vdd})

* comparator clock at the logic's output
vcmp cmp_src 0 pulse(0 {vdd} 2.000n 30p 30p 3.970n 8.000n)
