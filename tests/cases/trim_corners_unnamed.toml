[[corner]]
process = "ss"
cap = "bcs"
