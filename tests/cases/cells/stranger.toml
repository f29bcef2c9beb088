name = "stranger"
inputs = ["A", "B"]
outputs = [{ name = "Y", function = "!(A&C)" }]
