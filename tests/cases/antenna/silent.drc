puts "this deck writes no report"
