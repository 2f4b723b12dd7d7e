* Region 8 decision drive
.subckt region8 dec low d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15

* drive d1 to d8 high and d9 to d15 low in p2, 50 ohm each
rd1 dec d1 50
rdb1 low db1 50
rd2 dec d2 50
rdb2 low db2 50
rd3 dec d3 50
rdb3 low db3 50
rd4 dec d4 50
rdb4 low db4 50
rd5 dec d5 50
rdb5 low db5 50
rd6 dec d6 50
rdb6 low db6 50
rd7 dec d7 50
rdb7 low db7 50
rd8 dec d8 50
rdb8 low db8 50
rd9 low d9 50
rdb9 dec db9 50
rd10 low d10 50
rdb10 dec db10 50
rd11 low d11 50
rdb11 dec db11 50
rd12 low d12 50
rdb12 dec db12 50
rd13 low d13 50
rdb13 dec db13 50
rd14 low d14 50
rdb14 dec db14 50
rd15 low d15 50
rdb15 dec db15 50
.ends region8
