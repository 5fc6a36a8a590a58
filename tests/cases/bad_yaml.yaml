resolution: 8
corners: [tt, ss
