raise "deck stopped on purpose"
