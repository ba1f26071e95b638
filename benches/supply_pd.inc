* supply_pd.inc: written by python3 -m muscat.stimulus --start 1.425u --bits 32, not by hand
* PRBS-7 (x^7 + x^6 + 1, all ones seed) from 1.425 us, 40 ns a bit, 1 ns edges
ipd pd 0 pwl(
+ 0.000n {ibg} 1425.000n {ibg} 1426.000n {ibg+imod} 1705.000n {ibg+imod} 1706.000n {ibg} 1945.000n {ibg}
+ 1946.000n {ibg+imod} 1985.000n {ibg+imod} 1986.000n {ibg} 2185.000n {ibg} 2186.000n {ibg+imod} 2265.000n {ibg+imod}
+ 2266.000n {ibg} 2425.000n {ibg} 2426.000n {ibg+imod} 2465.000n {ibg+imod} 2466.000n {ibg} 2505.000n {ibg}
+ 2506.000n {ibg+imod} 2545.000n {ibg+imod} 2546.000n {ibg} 2665.000n {ibg} 2666.000n {ibg+imod} 2705.000n {ibg+imod}
+ 2706.000n {ibg})
vbits bits 0 pwl(
+ 0.000n 0 1425.000n 0 1426.000n 1 1705.000n 1 1706.000n 0 1945.000n 0
+ 1946.000n 1 1985.000n 1 1986.000n 0 2185.000n 0 2186.000n 1 2265.000n 1
+ 2266.000n 0 2425.000n 0 2426.000n 1 2465.000n 1 2466.000n 0 2505.000n 0
+ 2506.000n 1 2545.000n 1 2546.000n 0 2665.000n 0 2666.000n 1 2705.000n 1
+ 2706.000n 0)
