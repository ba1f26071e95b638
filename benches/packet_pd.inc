* packet_pd.inc: written by python3 -m muscat.stimulus, not by hand
* PRBS-7 (x^7 + x^6 + 1, all ones seed) from 2.025 us, 40 ns a bit, 1 ns edges
ipd pd 0 pwl(
+ 0.000n {ibg} 2025.000n {ibg} 2026.000n {ibg+imod} 2305.000n {ibg+imod} 2306.000n {ibg} 2545.000n {ibg}
+ 2546.000n {ibg+imod} 2585.000n {ibg+imod} 2586.000n {ibg} 2785.000n {ibg} 2786.000n {ibg+imod} 2865.000n {ibg+imod}
+ 2866.000n {ibg} 3025.000n {ibg} 3026.000n {ibg+imod} 3065.000n {ibg+imod} 3066.000n {ibg} 3105.000n {ibg}
+ 3106.000n {ibg+imod} 3145.000n {ibg+imod} 3146.000n {ibg} 3265.000n {ibg} 3266.000n {ibg+imod} 3425.000n {ibg+imod}
+ 3426.000n {ibg} 3505.000n {ibg} 3506.000n {ibg+imod} 3545.000n {ibg+imod} 3546.000n {ibg} 3665.000n {ibg}
+ 3666.000n {ibg+imod} 3705.000n {ibg+imod} 3706.000n {ibg} 3745.000n {ibg} 3746.000n {ibg+imod} 3825.000n {ibg+imod}
+ 3826.000n {ibg} 3905.000n {ibg} 3906.000n {ibg+imod} 4025.000n {ibg+imod} 4026.000n {ibg} 4065.000n {ibg}
+ 4066.000n {ibg+imod} 4105.000n {ibg+imod} 4106.000n {ibg} 4145.000n {ibg} 4146.000n {ibg+imod} 4185.000n {ibg+imod}
+ 4186.000n {ibg} 4265.000n {ibg} 4266.000n {ibg+imod} 4465.000n {ibg+imod} 4466.000n {ibg} 4505.000n {ibg}
+ 4506.000n {ibg+imod} 4545.000n {ibg+imod} 4546.000n {ibg} 4705.000n {ibg} 4706.000n {ibg+imod} 4825.000n {ibg+imod}
+ 4826.000n {ibg} 4945.000n {ibg} 4946.000n {ibg+imod} 4985.000n {ibg+imod} 4986.000n {ibg} 5065.000n {ibg}
+ 5066.000n {ibg+imod} 5105.000n {ibg+imod} 5106.000n {ibg} 5185.000n {ibg} 5186.000n {ibg+imod} 5265.000n {ibg+imod}
+ 5266.000n {ibg} 5305.000n {ibg} 5306.000n {ibg+imod} 5385.000n {ibg+imod} 5386.000n {ibg} 5425.000n {ibg}
+ 5426.000n {ibg+imod} 5465.000n {ibg+imod} 5466.000n {ibg} 5505.000n {ibg} 5506.000n {ibg+imod} 5585.000n {ibg+imod}
+ 5586.000n {ibg} 5625.000n {ibg} 5626.000n {ibg+imod} 5785.000n {ibg+imod} 5786.000n {ibg} 5825.000n {ibg}
+ 5826.000n {ibg+imod} 5905.000n {ibg+imod} 5906.000n {ibg} 6025.000n {ibg} 6026.000n {ibg+imod} 6105.000n {ibg+imod}
+ 6106.000n {ibg} 6145.000n {ibg} 6146.000n {ibg+imod} 6185.000n {ibg+imod} 6186.000n {ibg} 6265.000n {ibg}
+ 6266.000n {ibg+imod} 6305.000n {ibg+imod} 6306.000n {ibg} 6345.000n {ibg} 6346.000n {ibg+imod} 6465.000n {ibg+imod}
+ 6466.000n {ibg} 6505.000n {ibg} 6506.000n {ibg+imod} 6625.000n {ibg+imod} 6626.000n {ibg} 6705.000n {ibg}
+ 6706.000n {ibg+imod} 6785.000n {ibg+imod} 6786.000n {ibg} 6865.000n {ibg} 6866.000n {ibg+imod} 6905.000n {ibg+imod}
+ 6906.000n {ibg} 6945.000n {ibg} 6946.000n {ibg+imod} 6985.000n {ibg+imod} 6986.000n {ibg} 7025.000n {ibg}
+ 7026.000n {ibg+imod} 7065.000n {ibg+imod} 7066.000n {ibg})
vbits bits 0 pwl(
+ 0.000n 0 2025.000n 0 2026.000n 1 2305.000n 1 2306.000n 0 2545.000n 0
+ 2546.000n 1 2585.000n 1 2586.000n 0 2785.000n 0 2786.000n 1 2865.000n 1
+ 2866.000n 0 3025.000n 0 3026.000n 1 3065.000n 1 3066.000n 0 3105.000n 0
+ 3106.000n 1 3145.000n 1 3146.000n 0 3265.000n 0 3266.000n 1 3425.000n 1
+ 3426.000n 0 3505.000n 0 3506.000n 1 3545.000n 1 3546.000n 0 3665.000n 0
+ 3666.000n 1 3705.000n 1 3706.000n 0 3745.000n 0 3746.000n 1 3825.000n 1
+ 3826.000n 0 3905.000n 0 3906.000n 1 4025.000n 1 4026.000n 0 4065.000n 0
+ 4066.000n 1 4105.000n 1 4106.000n 0 4145.000n 0 4146.000n 1 4185.000n 1
+ 4186.000n 0 4265.000n 0 4266.000n 1 4465.000n 1 4466.000n 0 4505.000n 0
+ 4506.000n 1 4545.000n 1 4546.000n 0 4705.000n 0 4706.000n 1 4825.000n 1
+ 4826.000n 0 4945.000n 0 4946.000n 1 4985.000n 1 4986.000n 0 5065.000n 0
+ 5066.000n 1 5105.000n 1 5106.000n 0 5185.000n 0 5186.000n 1 5265.000n 1
+ 5266.000n 0 5305.000n 0 5306.000n 1 5385.000n 1 5386.000n 0 5425.000n 0
+ 5426.000n 1 5465.000n 1 5466.000n 0 5505.000n 0 5506.000n 1 5585.000n 1
+ 5586.000n 0 5625.000n 0 5626.000n 1 5785.000n 1 5786.000n 0 5825.000n 0
+ 5826.000n 1 5905.000n 1 5906.000n 0 6025.000n 0 6026.000n 1 6105.000n 1
+ 6106.000n 0 6145.000n 0 6146.000n 1 6185.000n 1 6186.000n 0 6265.000n 0
+ 6266.000n 1 6305.000n 1 6306.000n 0 6345.000n 0 6346.000n 1 6465.000n 1
+ 6466.000n 0 6505.000n 0 6506.000n 1 6625.000n 1 6626.000n 0 6705.000n 0
+ 6706.000n 1 6785.000n 1 6786.000n 0 6865.000n 0 6866.000n 1 6905.000n 1
+ 6906.000n 0 6945.000n 0 6946.000n 1 6985.000n 1 6986.000n 0 7025.000n 0
+ 7026.000n 1 7065.000n 1 7066.000n 0)
