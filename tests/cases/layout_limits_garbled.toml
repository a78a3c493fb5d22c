[relaxed
margin = 0.10
