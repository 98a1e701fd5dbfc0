load herdcm
select top cell
lef write herdcm.lef -hide
quit -noprompt
