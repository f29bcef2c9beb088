name = "garbled"
inputs = ["A"
outputs = []
